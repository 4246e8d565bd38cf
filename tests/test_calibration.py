"""Tests of the calibration testbench's measurement code."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import calibration  # noqa: E402
from calibration import CalibrationError  # noqa: E402


# Log figures
def test_read_figures_known():
    print("two figures among other lines")
    text = "Note: run\nt_sd_s = 8.9E-10\nedge = 1\ndecision_1mv_s = 3.5e-10\n"
    assert calibration.read_figures(text, ["t_sd_s", "decision_1mv_s"], "log") == {
        "t_sd_s": 8.9e-10, "decision_1mv_s": 3.5e-10}


@pytest.mark.parametrize("text", [
    "t_sd_s = 8.9e-10\n",
    "t_sd_s = 8.9e-10\ndecision_1mv_s = \n",
    "t_sd_s = 8.9e-10\ndecision_1mv_s = nan\n",
    "t_sd_s = 8.9e-10\ndecision_1mv_s = 3.5e-10\ndecision_1mv_s = 3.6e-10\n",
    "t_sd_s = 8.9e-10\ndecision_1mv_s = 3.5e-10x\n",
])
def test_read_figures_refuses_missing_or_garbled(text):
    print(f"log {text!r}")
    with pytest.raises(CalibrationError):
        calibration.read_figures(text, ["t_sd_s", "decision_1mv_s"], "log")


# Comparator
def test_decision_time_constant():
    print("0.01 mV decides 100 ps times ln(100) after 1 mV")
    decision, tau = calibration.decision_figures(
        {"decision_1mv_s": 0.35e-9, "decision_10uv_s": 0.35e-9 + 100e-12 * math.log(100)})
    assert decision == pytest.approx(0.35e-9)
    assert tau == pytest.approx(100e-12, rel=1e-9)


@pytest.mark.parametrize("milli, micro", [(0.4e-9, 0.35e-9), (-1, 0.4e-9), (0.35e-9, -1)])
def test_decision_refuses_bad_order_or_failed_measure(milli, micro):
    print(f"decisions {milli} and {micro}")
    with pytest.raises(CalibrationError):
        calibration.decision_figures({"decision_1mv_s": milli, "decision_10uv_s": micro})


def test_ktc_noise_known():
    print("3.2 pF a side at 27 C")
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 3.2e-12)
    assert calibration.ktc_noise(3.2e-12, 27) == pytest.approx(expected, rel=1e-9)
    assert calibration.ktc_noise(3.2e-12, 27) == pytest.approx(50.9e-6, rel=0.01)
    assert calibration.ktc_noise(3.2e-12, -40) < calibration.ktc_noise(3.2e-12, 85)


def test_ktc_noise_refuses_no_capacitance():
    with pytest.raises(CalibrationError):
        calibration.ktc_noise(0, 27)


def write_spectrum(folder, frequency, density):
    path = folder / "noise.dat"
    lines = [" frequency onoise_spectrum"] + [f" {f:.9e} {d:.9e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_flat_noise_known(tmp_path):
    print("flat 10 nV/sqrt(Hz) from 1 kHz to 100 GHz")
    frequency = np.logspace(3, 11, 161)
    path = write_spectrum(tmp_path, frequency, np.full(161, 1e-8))
    rms = calibration.integrated_noise(*calibration.read_noise_spectrum(path))
    assert rms == pytest.approx(math.sqrt(1e-16 * (1e11 - 1e3)), rel=1e-6)


def test_noise_spectrum_refuses_short_band_or_garbled(tmp_path):
    print("spectrum ending at 1 GHz, then a garbled one")
    path = write_spectrum(tmp_path, np.logspace(3, 9, 121), np.full(121, 1e-8))
    with pytest.raises(CalibrationError):
        calibration.read_noise_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 x\n")
    with pytest.raises(CalibrationError):
        calibration.read_noise_spectrum(path)
    with pytest.raises(CalibrationError):
        calibration.read_noise_spectrum(tmp_path / "none.dat")


# DAC settling
def test_settling_known():
    print("0.4 mV input-referred, t_sd 0.9 ns, t_logic 0.75 ns")
    figures = {"t_sd_s": 0.9e-9, "strobe_s": 17.5e-9, "settle_error_mv": 0.4}
    error, window, tau = calibration.settling_figures(figures, 0.75e-9)
    assert error == pytest.approx(0.4e-3, rel=1e-9)
    assert window == pytest.approx(3.075e-9, rel=1e-9)
    assert tau == pytest.approx(3.075e-9 / math.log(1000), rel=1e-9)


def test_settling_refuses_failed_strobe_or_error():
    figures = {"t_sd_s": -1, "strobe_s": 17.5e-9, "settle_error_mv": 0.4}
    with pytest.raises(CalibrationError):
        calibration.settling_figures(figures, 0.75e-9)
    figures["t_sd_s"] = 0.9e-9
    for bad in (-1, 0, 400):
        figures["settle_error_mv"] = bad
        with pytest.raises(CalibrationError):
            calibration.settling_figures(figures, 0.75e-9)


# Model trajectory
def write_trajectory(folder, skews, codes=None):
    path = folder / "trajectory.txt"
    codes = codes or [64] * len(skews)
    path.write_text("".join(f"{index} {code} {skew}\n" for index, (code, skew) in enumerate(zip(codes, skews), 1)))
    return path


def test_residual_skew_known(tmp_path):
    print("skews of alternating sign equal to the iteration")
    skews = [(-1) ** index * index for index in range(1, 101)]
    assert calibration.trajectory_residual(write_trajectory(tmp_path, skews)) == pytest.approx(92.5)


@pytest.mark.parametrize("change", ["short", "garbled", "twice", "code"])
def test_trajectory_refuses_bad_lines(tmp_path, change):
    print(f"trajectory {change}")
    path = write_trajectory(tmp_path, [1.0] * 100)
    lines = path.read_text().splitlines()
    if change == "short":
        lines = lines[:99]
    elif change == "garbled":
        lines[50] = "51 64 1.0ps"
    elif change == "twice":
        lines[50] = "50 64 1.0"
    else:
        lines[50] = "51 128 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CalibrationError):
        calibration.trajectory_residual(path)


def test_model_missing_fails(tmp_path, monkeypatch):
    print("no model binary")
    monkeypatch.setattr(calibration, "MODEL", tmp_path / "build" / "model" / "invar_twin_model")
    monkeypatch.setattr(calibration, "ROOT", tmp_path)
    with pytest.raises(CalibrationError, match="not built"):
        calibration.run_model(tmp_path, tmp_path / "model_params.txt")


def test_parameter_file_has_every_name(tmp_path):
    print("parameter file lines")
    parameters = {"settle_tau_s": 4.5e-10, "ktc_noise_v": 5.1e-5}
    path = tmp_path / "model_params.txt"
    calibration.write_parameters(path, parameters, "tt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert lines == ["settle_tau_s = 4.500000000e-10", "ktc_noise_v = 5.100000000e-05"]


# Run logs
@pytest.mark.parametrize("line", [
    "Error: no such vector as pre.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.7e-08, timestep = 1.25e-20: trouble with node",
    "run simulation(s) aborted",
    "Error: measure  t_milli  failed",
])
def test_log_faults_are_caught(line):
    print(f"log line {line!r}")
    with pytest.raises(CalibrationError):
        calibration.check_log(f"Note: run\n{line}\nt_sd_s = 8.9e-10\n", "decision")


def test_clean_log_passes():
    calibration.check_log("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\nt_sd_s = 8.9e-10\n", "decision")


def test_garbled_record_fails(tmp_path):
    print("garbled model record")
    path = tmp_path / "record_late.txt"
    path.write_text("".join(f"{1 + index % 2} {128 + index % 7}\n" for index in range(8192)) + "2 12x\n")
    with pytest.raises(CalibrationError, match="SNDR"):
        calibration.record_sndr(path)


def test_sweep_is_the_delay_line_testbench():
    print("delay sweep deck body")
    body = calibration.deck_body("delay_sweep").splitlines()
    project = (calibration.ROOT / "benches" / "delay_line.sp").read_text().splitlines()
    assert len(body) == len(project) and body[-2:] == [".options reltol=1e-4 trtol=2", ".end"]
    changed = [(ours, theirs) for ours, theirs in zip(body, project[1:-1]) if ours != theirs]
    assert changed == [(f".include {calibration.ROOT / 'benches' / 'controller_port.spice'}",
                        ".include controller_port.spice")]
    assert (calibration.ROOT / "benches" / "controller_port.spice").is_file()
