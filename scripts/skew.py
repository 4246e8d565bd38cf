#!/usr/bin/env python3
"""Timing skew of an interleaved record and the calibration loop's residual."""

import argparse
import math
import sys

import numpy as np

from sndr import SAMPLE_RATE_HZ, RecordError, code_volts, read_record

FIRST_SETTLED_ITERATION = 85
LAST_SETTLED_ITERATION = 100


def estimator_balance(channels, codes):
    """The controller's estimate: mean |e1| - mean |e2| over complete pairs, and the pair count.

    e1 is each channel 1 word less the channel 2 word before it, e2 the same word less the
    channel 2 word after it. A positive balance means channel 1 samples late.
    """
    channels = np.asarray(channels)
    codes = np.asarray(codes, dtype=int)
    if len(codes) == 0 or len(channels) != len(codes):
        raise RecordError("empty record or channels and codes of different lengths")

    before = None
    held = None
    distances_before = []
    distances_after = []
    for channel, code in zip(channels, codes):
        if channel == 2:
            if held is not None:
                distances_before.append(abs(held - before))
                distances_after.append(abs(held - code))
                held = None
            before = code
        elif channel == 1:
            if before is not None:
                held = code
        else:
            raise RecordError(f"channel {channel} is neither 1 nor 2")

    if not distances_before:
        raise RecordError("no complete pair in the record")
    balance = np.mean(distances_before) - np.mean(distances_after)
    return float(balance), len(distances_before)


def image_skew_s(channels, codes, freq_hz, rate_hz=SAMPLE_RATE_HZ):
    """Channel 1's skew from the interleaving image at fs/2 - fin, positive when it samples late.

    With channel 1 late by dt, the record holds s[n] * (w dt / 2) * A cos(w t + phi), where
    s[n] is +1 on channel 1 and -1 on channel 2. A least-squares fit of the tone and of that
    image, both at the known frequency, gives dt with its sign.
    """
    channels = np.asarray(channels)
    samples = code_volts(codes)
    if len(samples) < 64 or len(channels) != len(samples):
        raise RecordError(f"record of {len(samples)} samples is too short")
    if np.any(channels[1:] == channels[:-1]) or not set(np.unique(channels)) <= {1, 2}:
        raise RecordError("record does not alternate between channels 1 and 2")

    angle = 2 * np.pi * freq_hz / rate_hz * np.arange(len(samples))
    sign = np.where(channels == 1, 1.0, -1.0)
    basis = np.column_stack([np.sin(angle), np.cos(angle), sign * np.sin(angle),
                             sign * np.cos(angle), np.ones_like(angle), sign])
    (in_sine, in_cosine, image_sine, image_cosine, _, _), *_ = np.linalg.lstsq(basis, samples,
                                                                              rcond=None)
    tone_power = in_sine ** 2 + in_cosine ** 2
    if tone_power <= 0:
        raise RecordError("no tone in the record")
    return 2 * (in_sine * image_cosine - in_cosine * image_sine) / (2 * np.pi * freq_hz * tone_power)


def read_trajectory(path):
    """Iterations, codes and skews of a model run's trajectory file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read trajectory {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            row = (int(fields[0]), int(fields[1]), float(fields[2]))
            if not 0 <= row[1] <= 127 or not math.isfinite(row[2]):
                raise ValueError
            rows.append(row)
        except ValueError as error:
            raise RecordError(f"{path}:{number}: expected `iteration code skew_ps`, got {line!r}") from error

    if not rows:
        raise RecordError(f"{path}: empty trajectory")
    if [row[0] for row in rows] != list(range(1, len(rows) + 1)):
        raise RecordError(f"{path}: iterations are not numbered 1 to {len(rows)}")
    return rows


def residual_skew_ps(rows, first=FIRST_SETTLED_ITERATION, last=LAST_SETTLED_ITERATION):
    """Mean |skew| over iterations first to last."""
    settled = [abs(skew) for iteration, _, skew in rows if first <= iteration <= last]
    if len(settled) != last - first + 1:
        raise RecordError(f"trajectory does not hold every iteration from {first} to {last}")
    return sum(settled) / len(settled)


def worst(values):
    """Key and value of the largest figure of a mapping."""
    if not values:
        raise RecordError("no figures to pick the worst from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise RecordError(f"figure for {key} is not a number: {value}")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    estimator = commands.add_parser("estimator", help="the controller's balance over a record")
    estimator.add_argument("record")
    image = commands.add_parser("image", help="skew from the image at fs/2 - fin")
    image.add_argument("record")
    image.add_argument("--freq", type=float, required=True)
    image.add_argument("--rate", type=float, default=SAMPLE_RATE_HZ)
    residual = commands.add_parser("residual", help="mean |skew| over the settled iterations")
    residual.add_argument("trajectory")
    residual.add_argument("--first", type=int, default=FIRST_SETTLED_ITERATION)
    residual.add_argument("--last", type=int, default=LAST_SETTLED_ITERATION)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "residual":
            print(f"skew: reading {arguments.trajectory}", flush=True)
            rows = read_trajectory(arguments.trajectory)
            value = residual_skew_ps(rows, arguments.first, arguments.last)
            print(f"residual_skew_ps = {value:.3f}")
            return 0

        print(f"skew: reading {arguments.record}", flush=True)
        channels, codes = read_record(arguments.record)
        if arguments.command == "estimator":
            balance, pairs = estimator_balance(channels, codes)
            print(f"skew: {pairs} complete pairs", flush=True)
            print(f"estimator_balance_lsb = {balance:.4f}")
        else:
            value = image_skew_s(channels, codes, arguments.freq, arguments.rate)
            print(f"image_skew_ps = {value * 1e12:.3f}")
    except RecordError as error:
        print(f"skew: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
