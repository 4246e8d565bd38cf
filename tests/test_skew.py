"""Tests of the skew script."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import skew  # noqa: E402
from sndr import RecordError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "skew.py")
RATE = 32e6
LENGTH = 8192
COHERENT_HZ = 3867 / 8192 * RATE
LOCKED_HZ = 151 / 320 * RATE
AMPLITUDE_V = 0.8 * 10 ** (-1 / 20)
LSB_V = 1.6 / 256


def interleaved(skew_s, freq_hz=COHERENT_HZ, phase=0.7, noise_v=0.5e-3, seed=5):
    """Channel 2 on even samples, channel 1 on odd ones and late by skew_s, quantized to 8 bits."""
    index = np.arange(LENGTH)
    channels = np.where(index % 2 == 0, 2, 1)
    times = index / RATE + np.where(channels == 1, skew_s, 0.0)
    samples = AMPLITUDE_V * np.sin(2 * np.pi * freq_hz * times + phase)
    samples += np.random.default_rng(seed).normal(0, noise_v, LENGTH)
    codes = np.clip(np.floor(128 + samples / LSB_V), 0, 255).astype(int)
    return channels, codes


def write_record(path, channels, codes):
    path.write_text("".join(f"{channel} {code}\n" for channel, code in zip(channels, codes)))
    return str(path)


@pytest.mark.parametrize("skew_ps", [25.0, -25.0, 60.0, -60.0])
@pytest.mark.parametrize("freq_hz", [COHERENT_HZ, LOCKED_HZ])
def test_image_skew_both_signs(skew_ps, freq_hz):
    print(f"image skew of {skew_ps} ps at {freq_hz / 1e6:.4f} MHz")
    channels, codes = interleaved(skew_ps * 1e-12, freq_hz)
    # The locked tone's quantization error repeats every 320 samples and leaks into the image.
    tolerance = 2.5 if freq_hz == COHERENT_HZ else 5.0
    assert skew.image_skew_s(channels, codes, freq_hz) * 1e12 == pytest.approx(skew_ps, abs=tolerance)


def test_image_skew_ignores_gain_and_offset_mismatch():
    print("gain and offset mismatch with no skew")
    channels, _ = interleaved(0.0)
    index = np.arange(LENGTH)
    gain = np.where(channels == 1, 1.02, 0.98)
    samples = gain * AMPLITUDE_V * np.sin(2 * np.pi * COHERENT_HZ * index / RATE + 0.7)
    samples += np.where(channels == 1, 4e-3, -4e-3)
    codes = np.clip(np.floor(128 + samples / LSB_V), 0, 255).astype(int)
    assert abs(skew.image_skew_s(channels, codes, COHERENT_HZ)) < 2.5e-12


def test_estimator_by_hand():
    print("two pairs worked by hand")
    balance, pairs = skew.estimator_balance([1, 2, 1, 2, 1, 2, 1], [99, 10, 14, 20, 25, 27, 3])
    # Pairs are 14 between 10 and 20, then 25 between 20 and 27
    assert pairs == 2
    assert balance == pytest.approx(((4 + 5) - (6 + 2)) / 2)


@pytest.mark.parametrize("skew_ps, sign", [(150.0, 1), (-150.0, -1)])
def test_estimator_sign(skew_ps, sign):
    print(f"estimator sign at {skew_ps} ps")
    channels, codes = interleaved(skew_ps * 1e-12)
    balance, pairs = skew.estimator_balance(channels, codes)
    assert pairs == LENGTH // 2 - 1
    assert np.sign(balance) == sign
    assert abs(balance) > 0.1


def test_estimator_without_pairs_fails():
    with pytest.raises(RecordError):
        skew.estimator_balance([1, 2, 2, 2], [1, 2, 3, 4])
    with pytest.raises(RecordError):
        skew.estimator_balance([], [])


def test_image_skew_needs_alternating_channels():
    channels, codes = interleaved(0.0)
    channels[10] = channels[11]
    with pytest.raises(RecordError):
        skew.image_skew_s(channels, codes, COHERENT_HZ)


def test_record_through_script(tmp_path):
    print("image and estimator through the command line")
    path = write_record(tmp_path / "record.txt", *interleaved(-40e-12))
    image = subprocess.run([sys.executable, SCRIPT, "image", path, "--freq", "15.1055e6"],
                           capture_output=True, text=True)
    assert image.returncode == 0, image.stderr
    assert float(image.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(-40.0, abs=2.5)
    estimator = subprocess.run([sys.executable, SCRIPT, "estimator", path], capture_output=True, text=True)
    assert estimator.returncode == 0, estimator.stderr
    assert float(estimator.stdout.splitlines()[-1].split("=")[1]) < 0


def trajectory_text(skews):
    return "".join(f"{iteration} {64 - iteration // 3} {value}\n"
                   for iteration, value in enumerate(skews, 1))


def test_residual(tmp_path):
    print("residual over iterations 85 to 100")
    skews = [80.0] * 84 + [2.0, -4.0] * 8
    path = tmp_path / "trajectory.txt"
    path.write_text(trajectory_text(skews))
    assert skew.residual_skew_ps(skew.read_trajectory(str(path))) == pytest.approx(3.0)
    result = subprocess.run([sys.executable, SCRIPT, "residual", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "1 64 80.0\n2 63\n", "1 64 abc\n", "1 64 80.0\n3 63 70.0\n",
                                  trajectory_text([1.0] * 99)])
def test_bad_trajectory_fails(tmp_path, text):
    print(f"trajectory of {len(text)} characters must be refused")
    path = tmp_path / "trajectory.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        skew.residual_skew_ps(skew.read_trajectory(str(path)))
    result = subprocess.run([sys.executable, SCRIPT, "residual", str(path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_files_fail(tmp_path):
    with pytest.raises(RecordError):
        skew.read_trajectory(str(tmp_path / "absent.txt"))
    result = subprocess.run([sys.executable, SCRIPT, "image", str(tmp_path / "absent.txt"), "--freq", "15.1e6"],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("values, expected", [
    ({"0.00": 1.5, "1.13": 17.0}, ("1.13", 17.0)),
    ({"0.00": 17.0, "1.13": 1.5}, ("0.00", 17.0)),
    ({"a": 2.0, "b": 9.0, "c": 4.0}, ("b", 9.0)),
])
def test_worst_in_both_orders(values, expected):
    assert skew.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"a": float("nan"), "b": 1.0}])
def test_worst_refuses_bad_figures(values):
    with pytest.raises(RecordError):
        skew.worst(values)
