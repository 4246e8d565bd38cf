#!/usr/bin/env python3
"""SNDR of an interleaved output record."""

import argparse
import math
import sys

import numpy as np

SAMPLE_RATE_HZ = 32e6
SIDE_BINS = 5
COHERENT_TOLERANCE_BINS = 0.01


class RecordError(Exception):
    pass


def read_record(path):
    """Channels and codes of a record, one `channel code` line a word, in time order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error}") from error

    channels = []
    codes = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            channel, code = (int(field) for field in fields)
        except ValueError as error:
            raise RecordError(f"{path}:{number}: expected `channel code`, got {line!r}") from error
        if channel not in (1, 2) or not 0 <= code <= 255:
            raise RecordError(f"{path}:{number}: channel or code out of range: {line!r}")
        channels.append(channel)
        codes.append(code)

    if not codes:
        raise RecordError(f"{path}: empty record")
    return np.array(channels), np.array(codes)


def code_volts(codes, lsb_v=1.6 / 256):
    """Centre of each offset-binary code's input range."""
    return (np.asarray(codes, dtype=float) - 127.5) * lsb_v


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def one_sided_power(spectrum, length):
    power = np.abs(spectrum) ** 2 / length ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(samples, freq_hz, rate_hz=SAMPLE_RATE_HZ):
    """SNDR in dB, on the exact bin for a coherent tone and windowed otherwise."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64:
        raise RecordError(f"record of {length} samples is too short")
    if not 0 < freq_hz < rate_hz / 2:
        raise RecordError(f"tone {freq_hz} Hz is outside the first Nyquist zone")

    cycles = freq_hz * length / rate_hz
    tone_bin = int(round(cycles))
    centred = samples - samples.mean()

    # Coherent tone: one bin holds the signal
    if abs(cycles - tone_bin) <= COHERENT_TOLERANCE_BINS:
        power = one_sided_power(np.fft.rfft(centred), length)
        signal = power[tone_bin]
        noise = power[1:].sum() - signal
    # Leaking tone: window and take the main lobe with its neighbours
    else:
        power = one_sided_power(np.fft.rfft(centred * blackman_harris(length)), length)
        low = max(tone_bin - SIDE_BINS, SIDE_BINS + 1)
        high = min(tone_bin + SIDE_BINS, len(power) - 1)
        signal = power[low:high + 1].sum()
        noise = power[SIDE_BINS + 1:].sum() - signal

    if signal <= 0 or noise <= 0:
        raise RecordError("no signal or no noise in the record")
    return 10 * math.log10(signal / noise)


def record_sndr_db(path, freq_hz, rate_hz=SAMPLE_RATE_HZ):
    _, codes = read_record(path)
    return sndr_db(code_volts(codes), freq_hz, rate_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE_HZ, help="sample rate in Hz")
    arguments = parser.parse_args(argv)

    print(f"sndr: reading {arguments.record}", flush=True)
    try:
        _, codes = read_record(arguments.record)
        cycles = arguments.freq * len(codes) / arguments.rate
        kind = "coherent" if abs(cycles - round(cycles)) <= COHERENT_TOLERANCE_BINS else "windowed"
        print(f"sndr: {len(codes)} samples, {cycles:.4f} tone cycles, {kind}", flush=True)
        value = sndr_db(code_volts(codes), arguments.freq, arguments.rate)
    except RecordError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
