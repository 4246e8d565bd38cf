#!/usr/bin/env python3
"""DC staircase check of the whole converter."""

import math
import os
import sys

import numpy as np

import wrdata
from wrdata import BenchDataError

LSB_V = 1.6 / 256
CLOCK_PERIOD_S = 6.25e-9
COLUMNS = ["time", "vinp", "vinn", "clk", "trk1", "trk2", "strobe1", "strobe2",
           "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "qch", "qvalid"]
WORD_LEVEL_V = 0.5
STABLE_SPAN_S = 3e-9
STABLE_LSB = 0.1
SAMPLE_AGE_MIN = 4
SAMPLE_AGE_MAX = 12


def read_table(path):
    table = wrdata.read_table(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in the given direction."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def ideal_code(vin):
    return int(min(255, max(0, math.floor(128 + vin / LSB_V + 1e-9))))


def words(data):
    """(time, channel, code) of each valid output word."""
    found = []
    for start in crossings(data["time"], data["qvalid"], WORD_LEVEL_V, True):
        probe = start + CLOCK_PERIOD_S / 4
        bits = [np.interp(probe, data["time"], data[f"q{bit}"]) > WORD_LEVEL_V for bit in range(8)]
        channel = 2 if np.interp(probe, data["time"], data["qch"]) > WORD_LEVEL_V else 1
        found.append((start, channel, sum(int(bit) << index for index, bit in enumerate(bits))))
    if not found:
        raise BenchDataError("the controller presented no valid word")
    return found


def samples(data, vdd):
    """Each word with the input it sampled: (channel, vin, code, ideal, sampling instant)."""
    time = data["time"]
    falls = {channel: crossings(time, data[f"trk{channel}"], vdd / 2, False) for channel in (1, 2)}
    vin = data["vinp"] - data["vinn"]
    found = []
    for start, channel, code in words(data):
        ages = (start - falls[channel]) / CLOCK_PERIOD_S
        owner = np.nonzero((ages >= SAMPLE_AGE_MIN) & (ages <= SAMPLE_AGE_MAX))[0]
        if len(owner) != 1:
            raise BenchDataError(f"the word at {start * 1e9:.2f} ns has {len(owner)} sampling edges of channel {channel} before it")
        instant = falls[channel][owner[0]]
        span = (time >= instant - STABLE_SPAN_S) & (time <= instant + STABLE_SPAN_S)
        if np.ptp(vin[span]) > STABLE_LSB * LSB_V:
            raise BenchDataError(f"channel {channel} sampled at {instant * 1e9:.2f} ns while the input moved")
        level = float(np.interp(instant, time, vin))
        found.append((channel, level, code, ideal_code(level), instant))
    return found


def fit_errors(ideal, codes):
    """Largest error after a least-squares gain and offset fit, with the fitted gain and offset."""
    ideal = np.asarray(ideal, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(set(ideal)) < 2:
        raise BenchDataError("a fit needs at least two distinct levels")
    gain, offset = np.polyfit(ideal, codes, 1)
    return float(np.max(np.abs(codes - (gain * ideal + offset)))), float(gain), float(offset)


def timing(data, vdd, instants):
    """Sampling edge delay after clk, and the strobes of each conversion, over the edges that own a word."""
    time = data["time"]
    rises = crossings(time, data["clk"], vdd / 2, True)
    found = {}
    for channel in (1, 2):
        mine = sorted(instants[channel])
        delays = []
        counts = []
        strobes = crossings(time, data[f"strobe{channel}"], vdd / 2, True)
        for instant in mine:
            earlier = rises[rises < instant]
            if not len(earlier):
                raise BenchDataError(f"no clk edge before the sampling edge at {instant * 1e9:.2f} ns")
            delays.append(instant - earlier[-1])
            counts.append(int(np.sum((strobes > instant) & (strobes < instant + 10 * CLOCK_PERIOD_S))))
        found[channel] = (float(np.mean(delays)), min(counts), max(counts))
    return found


def analyse(data, vdd):
    taken = samples(data, vdd)
    figures = {}
    table = []
    worst_raw = 0
    worst_fit = 0
    for channel in (1, 2):
        mine = [entry for entry in taken if entry[0] == channel]
        if not mine:
            raise BenchDataError(f"channel {channel} gave no word")
        errors = [abs(code - ideal) for _, _, code, ideal, _ in mine]
        fitted, gain, offset = fit_errors([entry[3] for entry in mine], [entry[2] for entry in mine])
        worst_raw = max(worst_raw, max(errors))
        worst_fit = max(worst_fit, fitted)
        figures[f"words_ch{channel}"] = len(mine)
        figures[f"gain_error_ch{channel}_pct"] = (gain - 1) * 100
        figures[f"offset_ch{channel}_lsb"] = offset + (gain - 1) * 127.5
        figures[f"code_error_ch{channel}_lsb"] = max(errors)
        figures[f"linearity_error_ch{channel}_lsb"] = fitted
        table += mine
    figures["code_error_max_lsb"] = worst_raw
    figures["linearity_error_max_lsb"] = worst_fit
    instants = {channel: [entry[4] for entry in taken if entry[0] == channel] for channel in (1, 2)}
    for channel, (delay, fewest, most) in timing(data, vdd, instants).items():
        figures[f"edge_delay_ch{channel}_ns"] = delay * 1e9
        figures[f"strobes_min_ch{channel}"] = fewest
        figures[f"strobes_max_ch{channel}"] = most
    return figures, table


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "converter.dat")
    print(f"staircase: reading {path}", file=sys.stderr)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, table = analyse(read_table(path), vdd)
    except KeyError:
        print("staircase: error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (BenchDataError, ValueError) as error:
        print(f"staircase: error: {error}", file=sys.stderr)
        return 1

    print("channel   vin_mV   ideal   code   error")
    for channel, level, code, ideal, _ in sorted(table, key=lambda entry: (entry[1], entry[0])):
        print(f"{channel:7d} {level * 1e3:8.2f} {ideal:7d} {code:6d} {code - ideal:7d}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
