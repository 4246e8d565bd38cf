"""Tests of the sampler bandwidth extraction."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sampler_bandwidth as sb  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "sampler_bandwidth.py")


def synthetic(taus_p, taus_n, step=0.02, track_lead=3e-9, track_tail=9.5e-9):
    """Three track steps a side, each settling with its own time constant.

    Track rises track_lead before each step and falls track_tail after it.
    """
    time = np.arange(0, 130e-9, 5e-12)
    starts = [30e-9, 70e-9, 110e-9]
    levels = [0.5, 0.9, 1.3]
    track = np.zeros_like(time)
    for start in starts:
        track[(time >= start - track_lead) & (time < start + track_tail)] = 1.8
    columns = []
    for taus, sign in ((taus_p, 1), (taus_n, -1)):
        source = np.full_like(time, levels[0] - sign * step / 2)
        output = source.copy()
        for start, level, tau in zip(starts, levels, taus):
            before = level - sign * step / 2
            after = level + sign * step / 2
            # level change by a slow ramp before the step, as in the deck
            ramp = (time > start - 25e-9) & (time < start - 5e-9)
            source[ramp] = np.interp(time[ramp], [start - 25e-9, start - 5e-9], [source[ramp][0], before])
            output[ramp] = source[ramp]
            hold = (time >= start - 5e-9) & (time < start)
            source[hold] = before
            output[hold] = before
            later = time >= start
            source[later] = after
            output[later] = after - (after - before) * np.exp(-(time[later] - start) / tau)
        columns.append((output, source))
    (out_p, src_p), (out_n, src_n) = columns
    return np.column_stack([time, out_p, out_n, src_p, src_n, track])


def write(path, table):
    with open(path, "w") as handle:
        handle.write(" time v(topp) v(topn) v(inp_src) v(inn_src) v(trk)\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_time_constant():
    tau = 0.5e-9
    found = sb.bandwidths(synthetic([tau] * 3, [tau] * 3))
    assert len(found) == 6
    for value in found.values():
        assert value == pytest.approx(1 / (2 * math.pi * tau) / 1e6, rel=0.02)


def test_factor_of_two_is_seen():
    slow = sb.bandwidths(synthetic([1e-9] * 3, [1e-9] * 3))
    fast = sb.bandwidths(synthetic([0.5e-9] * 3, [0.5e-9] * 3))
    ratio = min(fast.values()) / min(slow.values())
    assert ratio == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("order", [[0.4e-9, 0.8e-9, 0.4e-9], [0.8e-9, 0.4e-9, 0.4e-9], [0.4e-9, 0.4e-9, 0.8e-9]])
def test_worst_level_is_picked_in_any_order(order, tmp_path):
    write(tmp_path / "sampler.dat", synthetic(order, [0.4e-9] * 3))
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    worst = [line for line in done.stdout.splitlines() if line.startswith("bandwidth_mhz")]
    assert float(worst[0].split("=")[1]) == pytest.approx(1 / (2 * math.pi * 0.8e-9) / 1e6, rel=0.02)


def test_worst_side_is_picked(tmp_path):
    write(tmp_path / "sampler.dat", synthetic([0.4e-9] * 3, [0.4e-9, 0.4e-9, 0.9e-9]))
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bandwidth_n_131_mhz" not in done.stdout
    worst = float(done.stdout.split("bandwidth_mhz =")[1])
    assert worst == pytest.approx(1 / (2 * math.pi * 0.9e-9) / 1e6, rel=0.02)


def test_falling_and_rising_steps_agree():
    # the n side steps down while the p side steps up
    found = sb.bandwidths(synthetic([0.6e-9] * 3, [0.6e-9] * 3))
    rising = [value for (side, _), value in found.items() if side == "p"]
    falling = [value for (side, _), value in found.items() if side == "n"]
    assert np.allclose(rising, falling, rtol=0.01)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "bandwidth_mhz" not in done.stdout


def test_garbled_file_fails(tmp_path):
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    write(tmp_path / "sampler.dat", table)
    text = (tmp_path / "sampler.dat").read_text().splitlines()
    text[500] = "2.5e-9 nan 0.49 1.31 0.5 0.0"
    (tmp_path / "sampler.dat").write_text("\n".join(text))
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "bandwidth_mhz" not in done.stdout


def test_output_that_does_not_follow_reads_near_zero():
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    table[:, 1] = 0.9
    found = sb.bandwidths(table)
    assert max(value for (side, _), value in found.items() if side == "p") < 1.0
    assert min(value for (side, _), value in found.items() if side == "n") > 300


def test_slow_switch_is_timed_from_what_is_left():
    # 5 ns never reaches e^-3 inside the 7 ns window
    found = sb.bandwidths(synthetic([5e-9] * 3, [0.5e-9] * 3))
    slow = [value for (side, _), value in found.items() if side == "p"]
    assert np.allclose(slow, 1 / (2 * math.pi * 5e-9) / 1e6, rtol=0.05)


def test_source_without_step_fails():
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    with pytest.raises(sb.BenchDataError):
        sb.time_constant(table[:, 0], table[:, 1], np.full(len(table), 0.9), 30e-9)


def test_stuck_output_near_the_final_level_reads_slow():
    # a switch that tracks nothing, stuck 5 mV from the level it should reach
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    time = table[:, 0]
    start = 110e-9
    later = time >= start - 1e-9
    table[later, 1] = 1.31 - 0.005
    tau = sb.time_constant(time, table[:, 1], table[:, 3], start)
    assert tau == pytest.approx(7e-9 / math.log(4), rel=0.05)


@pytest.mark.parametrize("slow", ["ch1.dat", "ch2.dat"])
def test_worst_channel_is_picked(slow, tmp_path):
    for name in ("ch1.dat", "ch2.dat"):
        tau = 0.9e-9 if name == slow else 0.4e-9
        write(tmp_path / name, synthetic([0.4e-9] * 3, [0.4e-9, tau, 0.4e-9]))
    done = subprocess.run([sys.executable, SCRIPT, "ch1.dat", "ch2.dat"],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"bandwidth_{slow[:3]}_n_089_mhz" in done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures[f"bandwidth_{slow[:3]}_n_089_mhz"]) == pytest.approx(1 / (2 * math.pi * 0.9e-9) / 1e6, rel=0.02)
    assert float(figures["bandwidth_mhz"]) == pytest.approx(1 / (2 * math.pi * 0.9e-9) / 1e6, rel=0.02)


def test_missing_second_channel_fails(tmp_path):
    write(tmp_path / "ch1.dat", synthetic([0.5e-9] * 3, [0.5e-9] * 3))
    done = subprocess.run([sys.executable, SCRIPT, "ch1.dat", "ch2.dat"],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode != 0
    assert "bandwidth" not in done.stdout


def test_track_windows_are_found():
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    windows = sb.track_windows(table[:, 0], table[:, 5])
    assert len(windows) == 3
    for (rise, fall), start in zip(windows, [30e-9, 70e-9, 110e-9]):
        assert rise == pytest.approx(start - 3e-9, abs=10e-12)
        assert fall == pytest.approx(start + 9.5e-9, abs=10e-12)


def test_step_too_soon_after_track_start_fails():
    with pytest.raises(sb.BenchDataError, match="track window"):
        sb.bandwidths(synthetic([0.5e-9] * 3, [0.5e-9] * 3, track_lead=0.5e-9))


def test_track_ending_inside_the_settling_window_fails():
    with pytest.raises(sb.BenchDataError, match="track window"):
        sb.bandwidths(synthetic([0.5e-9] * 3, [0.5e-9] * 3, track_tail=5e-9))


def test_track_that_never_rises_fails(tmp_path):
    table = synthetic([0.5e-9] * 3, [0.5e-9] * 3)
    table[:, 5] = 0.0
    write(tmp_path / "sampler.dat", table)
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "track" in done.stderr
    assert "bandwidth_mhz" not in done.stdout
