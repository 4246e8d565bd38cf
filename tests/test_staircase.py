"""Tests of the DC staircase check."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import staircase as sc  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "staircase.py")
PERIOD = 6.25e-9
EDGE_DELAY = 0.7e-9
VDD = 1.8
LEVEL_CODES = [16, 31, 46, 61, 66, 76, 91, 106, 121, 136, 151, 166, 181, 189, 196, 211, 226, 241]


def level_volts(code):
    return (code - 127.5) * 1.6 / 256


def record(convert=lambda channel, vin: sc.ideal_code(vin), codes=LEVEL_CODES, step=50e-12,
           sample_shift=0.0, swap_channel_bit=False):
    """A converter.dat record: level k lasts one frame, channel 2 samples in cycle 2 and channel 1 in cycle 7."""
    frames = len(codes) + 1
    time = np.arange(0, frames * 10 * PERIOD, step)
    columns = {name: np.zeros_like(time) for name in sc.COLUMNS}
    columns["time"] = time

    # staircase and clock
    frame = np.minimum((time // (10 * PERIOD)).astype(int), len(codes) - 1)
    vin = np.array([level_volts(codes[index]) for index in frame])
    columns["vinp"] = 0.9 + vin / 2
    columns["vinn"] = 0.9 - vin / 2
    columns["clk"] = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)

    for index, code in enumerate(codes):
        for channel, cycle in ((2, 2), (1, 7)):
            fall = index * 10 * PERIOD + cycle * PERIOD + EDGE_DELAY + sample_shift
            tracking = (time >= fall - 2 * PERIOD) & (time < fall)
            columns[f"trk{channel}"][tracking] = VDD
            for strobe in range(8):
                start = fall - EDGE_DELAY + (strobe + 0.5) * PERIOD + 0.5e-9
                on = (time >= start) & (time < start + 3e-9)
                columns[f"strobe{channel}"][on] = VDD
            word = convert(channel, level_volts(code))
            valid = (time >= fall - EDGE_DELAY + 8 * PERIOD) & (time < fall - EDGE_DELAY + 9 * PERIOD)
            columns["qvalid"][valid] = 1.0
            bit_channel = (channel == 2) != swap_channel_bit
            columns["qch"][valid] = 1.0 if bit_channel else 0.0
            for bit in range(8):
                columns[f"q{bit}"][valid] = float((word >> bit) & 1)
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(sc.COLUMNS) + "\n")
        for row in np.column_stack([columns[name] for name in sc.COLUMNS]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8"),
                          capture_output=True, text=True)


def test_ideal_converter_scores_zero():
    figures, table = sc.analyse(record(), VDD)
    assert figures["code_error_max_lsb"] == 0
    assert figures["linearity_error_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["words_ch1"] == len(LEVEL_CODES)
    assert figures["words_ch2"] == len(LEVEL_CODES)
    assert sorted(ideal for _, _, _, ideal, _ in table) == sorted(LEVEL_CODES * 2)


def test_levels_sit_at_code_centres():
    for code in LEVEL_CODES:
        assert sc.ideal_code(level_volts(code)) == code
        assert sc.ideal_code(level_volts(code) + 0.45 * sc.LSB_V) == code
        assert sc.ideal_code(level_volts(code) - 0.55 * sc.LSB_V) == code - 1


def test_half_gain_is_seen():
    def half(channel, vin):
        return sc.ideal_code(vin / 2)
    figures, _ = sc.analyse(record(half), VDD)
    assert figures["gain_error_ch1_pct"] == pytest.approx(-50, abs=1.5)
    assert figures["gain_error_ch2_pct"] == pytest.approx(-50, abs=1.5)
    assert figures["code_error_max_lsb"] >= 55


@pytest.mark.parametrize("bad", [1, 2])
def test_worst_channel_in_either_order(bad):
    def shifted(channel, vin):
        return sc.ideal_code(vin) + (3 if channel == bad else 1)
    figures, _ = sc.analyse(record(shifted), VDD)
    assert figures["code_error_max_lsb"] == 3
    assert figures[f"code_error_ch{bad}_lsb"] == 3
    assert figures[f"code_error_ch{3 - bad}_lsb"] == 1
    assert figures["linearity_error_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures[f"offset_ch{bad}_lsb"] == pytest.approx(3, abs=0.01)


def test_one_missing_code_shows_after_the_fit():
    def bump(channel, vin):
        code = sc.ideal_code(vin)
        return code - 3 if channel == 1 and code == 66 else code
    figures, _ = sc.analyse(record(bump), VDD)
    assert figures["linearity_error_ch1_lsb"] > 2.5
    assert figures["linearity_error_ch2_lsb"] == pytest.approx(0, abs=1e-6)


def test_timing_figures():
    figures, _ = sc.analyse(record(), VDD)
    assert figures["edge_delay_ch1_ns"] == pytest.approx(EDGE_DELAY * 1e9, abs=0.06)
    assert figures["edge_delay_ch2_ns"] == pytest.approx(EDGE_DELAY * 1e9, abs=0.06)
    assert figures["strobes_min_ch1"] == 8
    assert figures["strobes_max_ch2"] == 8


def test_strobes_are_counted_per_conversion():
    columns = record()
    # an eighth strobe lost in the third frame of channel 1
    time = columns["time"]
    fall = 2 * 10 * PERIOD + 7 * PERIOD + EDGE_DELAY
    start = fall - EDGE_DELAY + 7.5 * PERIOD + 0.5e-9
    columns["strobe1"][(time >= start) & (time < start + 3e-9)] = 0
    figures, _ = sc.analyse(columns, VDD)
    assert figures["strobes_min_ch1"] == 7
    assert figures["strobes_max_ch1"] == 8
    assert figures["strobes_min_ch2"] == 8


def test_power_up_edge_is_not_a_conversion():
    columns = record()
    # the flop's output falls once at power-up, before any word
    early = columns["time"] < 0.7e-9
    columns["trk1"][early] = VDD
    columns["trk2"][early] = VDD
    figures, _ = sc.analyse(columns, VDD)
    assert figures["strobes_min_ch1"] == 8
    assert figures["strobes_min_ch2"] == 8


def test_swapped_channel_bit_fails():
    with pytest.raises(sc.BenchDataError):
        sc.analyse(record(swap_channel_bit=True), VDD)


def test_sample_on_a_level_edge_fails():
    with pytest.raises(sc.BenchDataError):
        sc.analyse(record(sample_shift=-2 * PERIOD - EDGE_DELAY), VDD)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "converter.dat", record())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_error_max_lsb = 0" in done.stdout
    assert "linearity_error_max_lsb = " in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "code_error_max_lsb" not in done.stdout


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "converter.dat", record())
    lines = (tmp_path / "converter.dat").read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    (tmp_path / "converter.dat").write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "code_error_max_lsb" not in done.stdout


def test_no_words_fails():
    columns = record()
    columns["qvalid"][:] = 0
    with pytest.raises(sc.BenchDataError):
        sc.analyse(columns, VDD)
