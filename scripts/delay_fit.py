#!/usr/bin/env python3
"""Segment and bit delays of the delay line."""

import math
import sys

import numpy as np

from delay_steps import CODES, read_delays

SEGMENTS = 7
BITS = 4


def code_lines(code):
    """Thermometer and binary lines that are high at a code, as 0 or 1 in that order."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    count = code >> BITS
    therm = [1 if count > line else 0 for line in range(SEGMENTS)]
    binary = [(code >> line) & 1 for line in range(BITS)]
    return therm + binary


def fit_delays(delays):
    """Segment and bit delays by least squares, from delays indexed by code, relative to code 0."""
    values = np.asarray(delays, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"{values.size} delays, expected {CODES}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a delay is not finite")

    lines = np.array([code_lines(code) for code in range(CODES)], dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(lines, values - values[0], rcond=None)
    if rank != SEGMENTS + BITS:
        raise ValueError(f"the fit has rank {rank}, expected {SEGMENTS + BITS}")
    return list(solution[:SEGMENTS]), list(solution[SEGMENTS:])


def model_delays(segment_delays, bit_delays):
    """Delay of every code as the model forms it, relative to code 0."""
    weights = list(segment_delays) + list(bit_delays)
    if len(weights) != SEGMENTS + BITS:
        raise ValueError(f"{len(weights)} line delays, expected {SEGMENTS + BITS}")
    return [sum(weight for weight, high in zip(weights, code_lines(code)) if high) for code in range(CODES)]


def agreement(delays, segment_delays, bit_delays):
    """Largest |model - transistor| over all codes, both relative to code 0, and its code."""
    model = model_delays(segment_delays, bit_delays)
    worst_code = 0
    worst = -1.0
    for code in range(CODES):
        difference = abs(model[code] - (delays[code] - delays[0]))
        if not math.isfinite(difference):
            raise ValueError(f"the difference at code {code} is not finite")
        if difference > worst:
            worst = difference
            worst_code = code
    return worst, worst_code


def main(argv):
    if len(argv) != 2:
        print("usage: delay_fit.py DELAYS_FILE", file=sys.stderr)
        return 2

    print(f"delay_fit: reading {argv[1]}", file=sys.stderr)
    try:
        delays_ns = read_delays(argv[1])
        delays = [delay * 1e-9 for delay in delays_ns]
        segment_delays, bit_delays = fit_delays(delays)
        worst, worst_code = agreement(delays, segment_delays, bit_delays)
    except (OSError, ValueError) as error:
        print(f"delay_fit: {error}", file=sys.stderr)
        return 1

    for line, delay in enumerate(segment_delays):
        print(f"segment_delay_s_{line} = {delay:.6e}")
    for line, delay in enumerate(bit_delays):
        print(f"bit_delay_s_{line} = {delay:.6e}")
    print(f"delay_fit: largest difference at code {worst_code}", file=sys.stderr)
    print(f"delay_agreement_ps = {worst * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
