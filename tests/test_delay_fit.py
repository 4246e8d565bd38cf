"""Tests of the delay-line fit."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "delay_fit.py"
sys.path.insert(0, str(SCRIPT.parent))

import delay_fit  # noqa: E402

SEGMENTS_PS = [36.0, 37.5, 38.0, 39.5, 40.0, 41.5, 43.0]
BITS_PS = [2.1, 4.3, 8.5, 17.2]
OFFSET_NS = 0.8


def line_delays_ns(segments_ps=SEGMENTS_PS, bits_ps=BITS_PS):
    """Delays in ns of every code, built from line delays."""
    delays = []
    for code in range(128):
        lines = delay_fit.code_lines(code)
        added = sum(weight for weight, high in zip(segments_ps + bits_ps, lines) if high)
        delays.append(OFFSET_NS + added * 1e-3)
    return delays


def write_delays(folder, delays_ns):
    path = folder / "delays.dat"
    lines = ["* code delay_ns"] + [f"{code} {delay:.9f}" for code, delay in enumerate(delays_ns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# Code lines
def test_code_lines():
    print("lines of codes 0, 1, 16, 37 and 127")
    assert delay_fit.code_lines(0) == [0] * 11
    assert delay_fit.code_lines(1) == [0] * 7 + [1, 0, 0, 0]
    assert delay_fit.code_lines(16) == [1] + [0] * 6 + [0, 0, 0, 0]
    assert delay_fit.code_lines(37) == [1, 1, 0, 0, 0, 0, 0] + [1, 0, 1, 0]
    assert delay_fit.code_lines(127) == [1] * 11


def test_code_outside_range():
    print("code 128 is refused")
    with pytest.raises(ValueError):
        delay_fit.code_lines(128)


# Known answers
def test_fit_recovers_unequal_lines(tmp_path):
    print("sweep built from unequal segments and bits, read back by the script")
    result = run_script(write_delays(tmp_path, line_delays_ns()))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for line, expected in enumerate(SEGMENTS_PS):
        assert values[f"segment_delay_s_{line}"] == pytest.approx(expected * 1e-12, abs=1e-15)
    for line, expected in enumerate(BITS_PS):
        assert values[f"bit_delay_s_{line}"] == pytest.approx(expected * 1e-12, abs=1e-15)
    assert values["delay_agreement_ps"] == pytest.approx(0.0, abs=1e-3)


def test_fit_is_relative_to_code_zero():
    print("an offset of 0.5 ns moves no line delay")
    base = delay_fit.fit_delays(line_delays_ns())
    shifted = delay_fit.fit_delays([delay + 0.5 for delay in line_delays_ns()])
    assert shifted[0] == pytest.approx(base[0], abs=1e-9)
    assert shifted[1] == pytest.approx(base[1], abs=1e-9)


def test_model_delays_known_codes():
    print("model delays of codes 37 and 127")
    model = delay_fit.model_delays(SEGMENTS_PS, BITS_PS)
    assert model[0] == 0
    assert model[37] == pytest.approx(36.0 + 37.5 + 2.1 + 8.5)
    assert model[127] == pytest.approx(sum(SEGMENTS_PS) + sum(BITS_PS))


# Agreement
@pytest.mark.parametrize("bumps, worst, code", [
    ({10: 2.0, 100: -3.0}, 3.0, 100),
    ({10: -3.0, 100: 2.0}, 3.0, 10),
])
def test_agreement_picks_largest_difference(bumps, worst, code):
    print(f"bumps {bumps} give {worst} ps at code {code}")
    delays = line_delays_ns()
    for bumped, size in bumps.items():
        delays[bumped] += size * 1e-3
    found, found_code = delay_fit.agreement(delays, [value * 1e-3 for value in SEGMENTS_PS],
                                            [value * 1e-3 for value in BITS_PS])
    assert found * 1e3 == pytest.approx(worst, abs=1e-6)
    assert found_code == code


def test_agreement_counts_code_zero():
    print("a bump at code 0 shifts every other code")
    delays = line_delays_ns()
    delays[0] += 1e-3
    found, _ = delay_fit.agreement(delays, [value * 1e-3 for value in SEGMENTS_PS],
                                   [value * 1e-3 for value in BITS_PS])
    assert found * 1e3 == pytest.approx(1.0, abs=1e-6)


# Bad input
def test_missing_file_fails(tmp_path):
    print("no sweep file")
    result = run_script(tmp_path / "delays.dat")
    assert result.returncode != 0
    assert "delay_agreement_ps" not in result.stdout


def test_short_sweep_fails(tmp_path):
    print("sweep of 127 codes")
    result = run_script(write_delays(tmp_path, line_delays_ns()[:127]))
    assert result.returncode != 0
    assert "delay_agreement_ps" not in result.stdout


def test_garbled_line_fails(tmp_path):
    print("sweep with a garbled line")
    path = write_delays(tmp_path, line_delays_ns())
    text = path.read_text().replace("\n40 ", "\n40 x", 1)
    path.write_text(text)
    result = run_script(path)
    assert result.returncode != 0
    assert "delay_agreement_ps" not in result.stdout


def test_failed_measure_fails(tmp_path):
    print("sweep with a failed measure at code 90")
    delays = line_delays_ns()
    delays[90] = -1.0
    result = run_script(write_delays(tmp_path, delays))
    assert result.returncode != 0


def test_fit_refuses_wrong_length_and_nan():
    print("fit of 127 delays and of a NaN")
    with pytest.raises(ValueError):
        delay_fit.fit_delays(line_delays_ns()[:127])
    delays = line_delays_ns()
    delays[5] = float("nan")
    with pytest.raises(ValueError):
        delay_fit.fit_delays(delays)
