"""Tests of the delay-line step script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "delay_steps.py"
sys.path.insert(0, str(SCRIPT.parent))

import delay_steps  # noqa: E402


def write_delays(folder, delays_ns, name="delays.dat"):
    path = folder / name
    lines = ["* code delay_ns"] + [f"{code} {delay:.6f}" for code, delay in enumerate(delays_ns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def ramp(step_ps, start_ns=0.9):
    return [start_ns + code * step_ps * 1e-3 for code in range(128)]


# Known answers
def test_linear_ramp(tmp_path):
    print("ramp of 2.5 ps a code")
    write_delays(tmp_path, ramp(2.5))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["min_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert values["max_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert values["range_ps"] == pytest.approx(317.5, abs=0.05)


def test_backward_step_is_negative(tmp_path):
    print("ramp with code 64 placed 6 ps early")
    delays = ramp(3.0)
    delays[64] -= 0.006
    write_delays(tmp_path, delays)
    values = figures(run_script(tmp_path).stdout)
    assert values["min_step_ps"] == pytest.approx(-3.0, abs=0.01)
    assert values["max_step_ps"] == pytest.approx(9.0, abs=0.01)
    assert values["range_ps"] == pytest.approx(381.0, abs=0.05)


def test_falling_curve_gives_negative_range(tmp_path):
    print("curve that falls with code")
    write_delays(tmp_path, ramp(-2.0, 1.5))
    values = figures(run_script(tmp_path).stdout)
    assert values["range_ps"] == pytest.approx(-254.0, abs=0.05)
    assert values["max_step_ps"] == pytest.approx(-2.0, abs=0.01)


# Worst step in either order
@pytest.mark.parametrize("big_first", [True, False])
def test_worst_steps_in_either_order(big_first):
    print(f"big step first: {big_first}")
    delays = ramp(2.0)
    big_code, small_code = (10, 100) if big_first else (100, 10)
    for code in range(big_code, 128):
        delays[code] += 0.0025
    for code in range(small_code, 128):
        delays[code] -= 0.0015
    result = delay_steps.step_figures(delays)
    assert result["max_step_ps"] == pytest.approx(4.5, abs=1e-6)
    assert result["min_step_ps"] == pytest.approx(0.5, abs=1e-6)
    assert result["range_ps"] == pytest.approx(255.0, abs=1e-6)


# Bad input
def test_missing_file_fails(tmp_path):
    print("no delay file")
    assert run_script(tmp_path).returncode != 0


def test_short_file_fails(tmp_path):
    print("127 codes")
    write_delays(tmp_path, ramp(2.5)[:127])
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "-1"])
def test_garbled_value_fails(tmp_path, bad):
    print(f"code 5 reads {bad}")
    path = write_delays(tmp_path, ramp(2.5))
    lines = path.read_text().splitlines()
    lines[6] = f"5 {bad}"
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "min_step_ps" not in result.stdout


def test_repeated_code_fails(tmp_path):
    print("code 7 twice, code 8 missing")
    path = write_delays(tmp_path, ramp(2.5))
    lines = path.read_text().splitlines()
    lines[9] = lines[8]
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_no_run_folder_fails():
    print("SIGNOFF_DIR unset")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
