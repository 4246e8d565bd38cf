#!/usr/bin/env python3
"""Delay-line steps from the code sweep."""

import math
import os
import sys

CODES = 128
DATA_NAME = "delays.dat"


def read_delays(path):
    """Return the 128 delays in ns, indexed by code, or raise ValueError."""
    delays = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*") or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected code and delay, got {text!r}")
            try:
                code = int(float(fields[0]))
                delay = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read {text!r}") from None
            if float(fields[0]) != code or not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: bad code {fields[0]}")
            if not math.isfinite(delay):
                raise ValueError(f"{path}:{number}: delay is not finite")
            # a failed measure is written as -1 ns, and no real edge comes before the clock
            if delay <= 0:
                raise ValueError(f"{path}:{number}: delay {delay} ns, the measure failed")
            if code in delays:
                raise ValueError(f"{path}:{number}: code {code} given twice")
            delays[code] = delay
    if len(delays) != CODES:
        raise ValueError(f"{path}: {len(delays)} codes, expected {CODES}")
    return [delays[code] for code in range(CODES)]


def step_figures(delays_ns):
    """Smallest and largest step and the range, all in ps."""
    steps = [(later - earlier) * 1e3 for earlier, later in zip(delays_ns, delays_ns[1:])]
    return {
        "min_step_ps": min(steps),
        "max_step_ps": max(steps),
        "range_ps": (delays_ns[-1] - delays_ns[0]) * 1e3,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("delay_steps: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, DATA_NAME)

    print(f"delay_steps: reading {path}", file=sys.stderr)
    try:
        delays = read_delays(path)
    except (OSError, ValueError) as error:
        print(f"delay_steps: {error}", file=sys.stderr)
        return 1

    for name, value in step_figures(delays).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
