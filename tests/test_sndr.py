"""Tests of the SNDR script."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sndr  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "sndr.py")
RATE = 32e6
LENGTH = 8192
COHERENT_HZ = 3867 / 8192 * RATE
LOCKED_HZ = 151 / 320 * RATE
AMPLITUDE_V = 0.8 * 10 ** (-1 / 20)


def tone(freq_hz, amplitude=AMPLITUDE_V, phase=0.3):
    return amplitude * np.sin(2 * np.pi * freq_hz * np.arange(LENGTH) / RATE + phase)


def ideal_codes(samples):
    return np.clip(np.floor(128 + samples / (1.6 / 256)), 0, 255).astype(int)


def write_record(path, codes):
    channels = [2 if index % 2 == 0 else 1 for index in range(len(codes))]
    path.write_text("".join(f"{channel} {code}\n" for channel, code in zip(channels, codes)))
    return str(path)


@pytest.mark.parametrize("freq_hz", [COHERENT_HZ, LOCKED_HZ])
def test_known_noise(freq_hz):
    print(f"40 dB of white noise on {freq_hz / 1e6:.4f} MHz")
    noise = np.random.default_rng(3).normal(0, AMPLITUDE_V / math.sqrt(2) * 1e-2, LENGTH)
    assert sndr.sndr_db(tone(freq_hz) + noise, freq_hz) == pytest.approx(40.0, abs=0.25)


def test_known_harmonic():
    print("third harmonic at -34 dBc, no noise")
    samples = tone(COHERENT_HZ) + tone(3 * COHERENT_HZ - RATE, AMPLITUDE_V * 10 ** (-34 / 20))
    assert sndr.sndr_db(samples, COHERENT_HZ) == pytest.approx(34.0, abs=0.01)


def test_offset_mismatch_at_nyquist():
    print("channel offsets of +-3 mV against the coherent tone")
    offsets = np.where(np.arange(LENGTH) % 2 == 0, 3e-3, -3e-3)
    expected = 10 * math.log10(AMPLITUDE_V ** 2 / 2 / 3e-3 ** 2)
    assert sndr.sndr_db(tone(COHERENT_HZ) + offsets, COHERENT_HZ) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("freq_hz", [COHERENT_HZ, LOCKED_HZ])
def test_ideal_quantizer(freq_hz):
    print(f"ideal 8-bit quantizer at -1 dBFS on {freq_hz / 1e6:.4f} MHz")
    codes = ideal_codes(tone(freq_hz))
    assert sndr.sndr_db(sndr.code_volts(codes), freq_hz) == pytest.approx(48.9, abs=0.4)


def test_locked_tone_needs_the_window():
    print("locked tone read on its nearest bin without a window")
    samples = tone(LOCKED_HZ)
    power = sndr.one_sided_power(np.fft.rfft(samples), LENGTH)
    bare = 10 * math.log10(power[3866] / (power[1:].sum() - power[3866]))
    assert bare < 30
    assert sndr.sndr_db(samples, LOCKED_HZ) > 80


def test_record_through_script(tmp_path):
    print("whole record through the command line")
    path = write_record(tmp_path / "record.txt", ideal_codes(tone(COHERENT_HZ)))
    result = subprocess.run([sys.executable, SCRIPT, path, "--freq", "15.1055e6"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.splitlines()[-1].split("=")[1])
    assert value == pytest.approx(48.9, abs=0.4)


@pytest.mark.parametrize("text", ["", "\n\n", "1 12\n2 abc\n", "1 12\n3 40\n", "1 300\n",
                                  "1 12 7\n", "1\n"])
def test_bad_record_fails(tmp_path, text):
    print(f"record {text!r} must be refused")
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(sndr.RecordError):
        sndr.read_record(str(path))
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--freq", "15.1e6"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    print("missing record must be refused")
    with pytest.raises(sndr.RecordError):
        sndr.read_record(str(tmp_path / "absent.txt"))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.txt"), "--freq", "15.1e6"],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("freq_hz", [0.0, 16e6, 20e6])
def test_tone_outside_band_fails(freq_hz):
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(tone(COHERENT_HZ), freq_hz)
