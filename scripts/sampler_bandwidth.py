#!/usr/bin/env python3
"""Sampler tracking bandwidth from input steps during track."""

import math
import os
import sys

import numpy as np

import wrdata
from wrdata import BenchDataError

STEP_MIN_V = 0.005
STEP_EDGE_S = 0.2e-9
FLAT_SPAN_S = 1e-9
SETTLE_WINDOW_S = 7e-9
TRACK_LEAD_S = 1e-9


def read_table(path):
    """Columns time, topp, topn, inp_src, inn_src, trk."""
    return wrdata.read_table(path, 6)


def track_windows(time, track):
    """Start and end times of each interval in which track is above half its swing."""
    high = track > (track.max() + track.min()) / 2
    if track.max() - track.min() < 0.5 or high[0]:
        raise BenchDataError("track does not rise from low during the run")
    edges = np.flatnonzero(np.diff(high.astype(int)))
    windows = []
    for rise in edges[~high[edges]]:
        later = edges[edges > rise]
        fall = time[later[0]] if len(later) else time[-1]
        windows.append((time[rise], fall))
    return windows


def check_in_track(windows, start):
    """Fail unless the step and its settling window lie inside one track window, after its lead."""
    for rise, fall in windows:
        if rise + TRACK_LEAD_S <= start and start + SETTLE_WINDOW_S <= fall:
            return
    raise BenchDataError(f"the step at {start * 1e9:.3f} ns does not fall {TRACK_LEAD_S * 1e9:.0f} ns or more into "
                         f"a track window that lasts {SETTLE_WINDOW_S * 1e9:.0f} ns past it")


def find_steps(time, source):
    """Times at which a flat input source jumps by more than STEP_MIN_V within STEP_EDGE_S."""
    steps = []
    index = 0
    while index < len(time) - 1:
        ahead = np.searchsorted(time, time[index] + STEP_EDGE_S)
        behind = np.searchsorted(time, time[index] - FLAT_SPAN_S)
        flat = time[index] - time[0] >= FLAT_SPAN_S and abs(source[index] - source[behind]) < STEP_MIN_V / 5
        if flat and ahead < len(time) and abs(source[ahead] - source[index]) > STEP_MIN_V:
            steps.append(time[index])
            index = np.searchsorted(time, time[index] + SETTLE_WINDOW_S)
        else:
            index += 1
    return steps


def crossing(time, error, level):
    """First time at which the normalised error falls to level, interpolated, or None."""
    below = np.nonzero(error <= level)[0]
    if len(below) == 0:
        return None
    after = below[0]
    if after == 0:
        raise BenchDataError(f"the settling error starts below {level:.3g}")
    before = after - 1
    share = (error[before] - level) / (error[before] - error[after])
    return time[before] + share * (time[after] - time[before])


def time_constant(time, output, source, start):
    """Tracking time constant of one step, toward the level that the source settles to.

    The e^-1 and e^-3 points of the settling give it where both fall in the window. A switch
    too slow to reach them is timed from the error left at the window's end.
    """
    window = (time >= start) & (time <= start + SETTLE_WINDOW_S)
    if window.sum() < 20:
        raise BenchDataError(f"too few points after the step at {start * 1e9:.3f} ns")
    final = np.interp(start + SETTLE_WINDOW_S, time, source)
    step = final - np.interp(start - STEP_EDGE_S, time, source)
    if abs(step) < STEP_MIN_V:
        raise BenchDataError(f"the source stepped only {abs(step) * 1e3:.2f} mV at {start * 1e9:.3f} ns")
    initial = np.interp(start, time, output)
    if abs(final - initial) < abs(step) / 2:
        # An output that did not follow the last level may sit near this one by chance.
        # It still tracks nothing if it ends the window away from the final level.
        left = float(np.mean(np.abs(final - output[window][-5:]))) / abs(step)
        if left <= math.exp(-3):
            raise BenchDataError(f"the output was already near its final level at {start * 1e9:.3f} ns, so its settling can't be timed")
        return math.inf if left >= 1 else SETTLE_WINDOW_S / -math.log(left)
    error = (final - output[window]) / (final - initial)
    first = crossing(time[window], error, math.exp(-1))
    third = crossing(time[window], error, math.exp(-3))
    if first is not None and third is not None:
        return (third - first) / 2
    left = float(np.mean(error[-5:]))
    if left >= 1:
        return math.inf
    return SETTLE_WINDOW_S / -math.log(left)


def bandwidths(table):
    """Bandwidth in MHz for each step on each side, keyed by side and input level."""
    time = table[:, 0]
    windows = track_windows(time, table[:, 5])
    found = {}
    for side, output, source in (("p", table[:, 1], table[:, 3]), ("n", table[:, 2], table[:, 4])):
        steps = find_steps(time, source)
        if not steps:
            raise BenchDataError(f"no input step found on side {side}")
        for start in steps:
            check_in_track(windows, start)
            level = float(np.interp(start + SETTLE_WINDOW_S, time, source))
            tau = time_constant(time, output, source, start)
            found[(side, round(level, 2))] = 1 / (2 * math.pi * tau) / 1e6
    return found


def main():
    """Figures of each table named on the command line (default sampler.dat), one channel a table."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = sys.argv[1:] or ["sampler.dat"]
    figures = []
    for name in names:
        path = os.path.join(folder, name)
        print(f"sampler_bandwidth: reading {path}", file=sys.stderr)
        try:
            found = bandwidths(read_table(path))
        except BenchDataError as error:
            print(f"sampler_bandwidth: error: {error}", file=sys.stderr)
            return 1
        print(f"sampler_bandwidth: {len(found)} steps timed in {name}, each inside a track window", file=sys.stderr)
        if len(found) < 6:
            print(f"sampler_bandwidth: error: {len(found)} steps found in {name}, 6 expected", file=sys.stderr)
            return 1
        prefix = "" if len(names) == 1 else os.path.splitext(name)[0] + "_"
        for (side, level), value in sorted(found.items()):
            figures.append((f"bandwidth_{prefix}{side}_{int(round(level * 100)):03d}_mhz", value))

    for name, value in figures:
        print(f"{name} = {value:.2f}")
    print(f"bandwidth_mhz = {min(value for _, value in figures):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
