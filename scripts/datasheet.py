#!/usr/bin/env python3
"""Datasheet of invar-twin from a sign-off run."""

import argparse
import csv
import datetime
import glob
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import delay_steps  # noqa: E402
import skew  # noqa: E402
import sndr  # noqa: E402
import staircase  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLE_RATE_HZ = 32e6
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = [os.path.join(ROOT, "signoff", name) for name in ("invar_twin.toml", "clock_core.toml")]

# Where each testbench's figures come from
EXTRACTED_CORE = "extracted delay line, bootstrapped switch and clock buffer"
SOURCES = {
    "comparator": f"schematic comparator and DAC, {EXTRACTED_CORE.replace('delay line, ', '')}",
    "offset": "schematic comparator with mismatch, extracted clock buffer",
    "delay_line": "extracted delay line, code lines from the port registers' output stage (kit buf_2)",
    "sampler": f"{EXTRACTED_CORE.replace('delay line, ', '')}, schematic DAC and comparator",
    "clock_skew": f"{EXTRACTED_CORE} with mismatch",
    "converter": f"transistors: {EXTRACTED_CORE}, schematic DAC and comparator",
    "settling": f"schematic DAC and comparator, {EXTRACTED_CORE.replace('delay line, ', '')}",
    "calibration": f"model with the controller RTL, on block runs of the {EXTRACTED_CORE} and the schematic DAC and comparator",
    "core_sampler": "extracted clock core",
    "logic": "controller RTL in the model (Verilator) and in Icarus",
    "flow": "routed controller, OpenSTA on the kit's Liberty",
}


class DatasheetError(Exception):
    pass


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its column names."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: unexpected columns {header}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: not a table row: {line[:60]}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(path):
    """spec/values.csv as {(row, corner): (value, unit, netlist)}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
            values = {}
            for number, record in enumerate(reader, 2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: not a number: {record['value']}") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: not finite: {record['value']}")
                values[(record["row"], record["where"])] = (value, record["unit"], record["netlist"])
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst(values, row, highest=True):
    """Worst value of a row over its corners, with the corner, highest or lowest."""
    found = [(value, corner) for (name, corner), (value, _, _) in values.items() if name == row]
    if not found:
        raise DatasheetError(f"no value for row {row}")
    return max(found) if highest else min(found)


def row_sources(configs):
    """{row: source} for every [[spec]] row of the configurations and the files they include.

    A run's table names a row by its about text where it has one, so both keys are given.
    """
    sources = {}
    for path in configs:
        pending = [path]
        while pending:
            name = pending.pop()
            try:
                with open(name, "rb") as handle:
                    settings = tomllib.load(handle)
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise DatasheetError(f"cannot read {name}: {error}") from None
            if "include" in settings:
                pending.append(os.path.join(ROOT, settings["include"]))
            for row in settings.get("spec", []):
                bench = str(row.get("figure", "")).split(".")[0]
                if bench not in SOURCES:
                    raise DatasheetError(f"{name}: row {row.get('name')} comes from testbench {bench!r}, "
                                         "which has no source")
                sources[row["name"]] = SOURCES[bench]
                if "about" in row:
                    sources[row["about"]] = SOURCES[bench]
    return sources


def walden_fom(power_w, sndr_db, sample_rate_hz):
    """Energy a conversion step, P / (2^ENOB fs), in joules."""
    if power_w <= 0 or sample_rate_hz <= 0:
        raise DatasheetError("power and sample rate must be positive")
    enob = (sndr_db - 1.76) / 6.02
    return power_w / (2 ** enob * sample_rate_hz)


def one_file(folder, pattern):
    found = sorted(glob.glob(os.path.join(folder, pattern)))
    if not found:
        raise DatasheetError(f"no {pattern} in {folder}")
    return found[0]


def describe_run(run):
    """Commit and date of the run folder's checkout."""
    report = os.path.join(run, "report.json")
    if not os.path.exists(report):
        raise DatasheetError(f"{report} is missing, so {run} holds no finished sign-off run. "
                             "Run `make signoff` (or `signoff run signoff/invar_twin.toml`) first, or name "
                             "another run folder with RUN=")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", run, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    return f"`signoff run` of commit {commit}, {stamp:%Y-%m-%d}"


def finish(pyplot, figure, axes, xlabel, ylabel, path, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    if legend:
        axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def corner_delays(spec):
    """Delays of every code at every corner, from the delay-line testbench's runs, in ps from code 0."""
    curves = {}
    for corner in CORNERS:
        path = os.path.join(spec, "delay_line", corner, "delays.dat")
        try:
            delays = delay_steps.read_delays(path)
        except (OSError, ValueError) as error:
            raise DatasheetError(str(error)) from None
        curves[corner] = (np.array(delays) - delays[0]) * 1e3
    return curves


def plot_delays(pyplot, spec, path):
    curves = corner_delays(spec)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner, curve in curves.items():
        axes.plot(range(len(curve)), curve, label=corner)
    finish(pyplot, figure, axes, "code", "delay from code 0 (ps)", path)


def plot_trajectory(pyplot, folder, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for name in ("late", "early"):
        try:
            rows = skew.read_trajectory(one_file(folder, f"trajectory_{name}*"))
        except sndr.RecordError as error:
            raise DatasheetError(str(error)) from None
        axes.plot([row[0] for row in rows], [row[2] for row in rows], label=f"from {'+' if name == 'late' else '-'}80 ps")
    axes.axhspan(-8, 8, color="0.85", label="row, 8 ps")
    finish(pyplot, figure, axes, "iteration (8192 samples)", "skew (ps)", path)


def plot_spectrum(pyplot, folder, path):
    try:
        _, codes = sndr.read_record(one_file(folder, "record_late*"))
    except sndr.RecordError as error:
        raise DatasheetError(str(error)) from None
    volts = sndr.code_volts(codes)
    power = sndr.one_sided_power(np.fft.rfft(volts - volts.mean()), len(volts))
    spectrum_db = 10 * np.log10(np.maximum(power / (0.8 ** 2 / 2), 1e-20))
    frequency = np.arange(len(power)) * SAMPLE_RATE_HZ / len(volts)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    axes.plot(frequency / 1e6, spectrum_db, linewidth=0.6)
    axes.set_ylim(-110, 5)
    finish(pyplot, figure, axes, "frequency (MHz)", "power (dBFS)", path, legend=False)


def plot_staircase(pyplot, folder, vdd, path):
    taken = staircase.samples(staircase.read_table(os.path.join(folder, "converter.dat")), vdd)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for channel, marker in ((1, "o"), (2, "s")):
        mine = [entry for entry in taken if entry[0] == channel]
        axes.plot([entry[3] for entry in mine], [entry[2] - entry[3] for entry in mine], marker,
                  label=f"channel {channel}")
    finish(pyplot, figure, axes, "ideal code", "code less ideal (LSB)", path)


def locked_tone(calibration, model, out):
    """Worst residual and lowest SNDR of the locked 15.1 MHz tone over 16 start phases."""
    params = os.path.join(calibration, "model_params.txt")
    command = [sys.executable, "model/cal.py", "--model", model, "--params", params, "--freq", "15.1e6",
               "--skew=80p", "--phases", "16", "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"locked-tone sweep failed: {result.stderr.strip()[-200:]}")
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("worst_residual_skew_ps", "lowest_sndr_db"):
            found[words[0]] = float(words[2])
    if len(found) != 2:
        raise DatasheetError("locked-tone sweep printed no worst residual or lowest SNDR")
    return found["worst_residual_skew_ps"], found["lowest_sndr_db"]


def corner_table(values, rows):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row in rows:
        cells = []
        for corner in CORNERS:
            entry = values.get((row, corner))
            cells.append("" if entry is None else f"{entry[0]:.4g}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_datasheet(run, doc, label, model):
    spec = os.path.join(run, "spec")
    os.makedirs(doc, exist_ok=True)
    table = read_table(os.path.join(spec, "table.md"))
    values = read_values(os.path.join(spec, "values.csv"))

    power_mw, _ = worst(values, "power")
    sndr_db, sndr_corner = worst(values, "sndr", highest=False)
    late_ps, late_corner = worst(values, "residual_skew_late")
    early_ps, early_corner = worst(values, "residual_skew_early")
    fom = walden_fom(power_mw * 1e-3, sndr_db, SAMPLE_RATE_HZ)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    print("datasheet: plotting the delay curves", file=sys.stderr)
    plot_delays(pyplot, spec, os.path.join(doc, "delay_curves.png"))
    print("datasheet: plotting the calibration trajectory and spectrum", file=sys.stderr)
    calibration = os.path.join(spec, "calibration", "tt")
    plot_trajectory(pyplot, calibration, os.path.join(doc, "calibration_trajectory.png"))
    plot_spectrum(pyplot, calibration, os.path.join(doc, "spectrum.png"))
    print("datasheet: running the locked tone over 16 start phases", file=sys.stderr)
    locked_ps, locked_db = locked_tone(calibration, model, os.path.join("build", "datasheet", "locked"))
    print("datasheet: plotting the staircase", file=sys.stderr)
    plot_staircase(pyplot, os.path.join(spec, "converter", "tt"), 1.8, os.path.join(doc, "staircase.png"))

    sources = row_sources(CONFIGS)
    results = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in table:
        if row["Row"] not in sources:
            raise DatasheetError(f"row {row['Row']} of the run is in no configuration")
        results.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | "
                       f"{sources[row['Row']]} | {row['Status']} |")

    corner_rows = sorted({name for name, corner in values if corner in CORNERS})
    text = f"""# invar-twin datasheet

This file is written by `make datasheet` (scripts/datasheet.py) from {label}. Do not edit it by hand.

invar-twin is a two-channel time-interleaved 8-bit SAR ADC on SKY130 that converts at 32 MS/s from 1.8 V. Each channel samples with a bootstrapped switch, converts in ten cycles of a 160 MHz clock with a split-capacitor DAC and a preamplified double-tail comparator, and takes its sampling clock through a 7-bit delay line. A background loop compares each channel 1 sample with its channel 2 neighbours and moves channel 1's delay code by sign-LMS until the two channels sample at equal spacing. No reference channel or test signal is needed.\n\nA tone locked exactly at 15.1 MHz repeats every 320 samples, so each channel sees only 160 of its phases and the estimator balances up to about 20 ps from zero. The rows are therefore held on the coherent bin nearest 15.1 MHz, and the locked tone is given below as a figure with no limit.

## Main figures

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Resolution | 8 bit | | |
| Sample rate | 32 MS/s | two channels of 16 MS/s | |
| Supply | 1.8 V | 1.62 to 1.98 V, -40 to 85 C | |
| Power | {power_mw:.3f} mW | tt, analog blocks, clock paths and references | transistors, converter testbench |
| SNDR after calibration | {sndr_db:.2f} dB | worst corner ({sndr_corner}), 15.1055 MHz at -1 dBFS | model with the controller RTL, calibration testbench |
| Residual skew from +80 ps | {late_ps:.2f} ps | worst corner ({late_corner}), mean over iterations 85 to 100 | model with the controller RTL |
| Residual skew from -80 ps | {early_ps:.2f} ps | worst corner ({early_corner}) | model with the controller RTL |
| Residual skew, tone locked at 15.1 MHz | {locked_ps:.1f} ps | worst of 16 start phases within one 2.25 degree step, from +80 ps, tt (SNDR at least {locked_db:.2f} dB) | model with the controller RTL, `make cal F=15.1e6 PHASES=16` on the tt parameters of the run |
| Walden figure of merit | {fom * 1e15:.1f} fJ a conversion step | P / (2^ENOB fs), worst-corner SNDR, tt power | model SNDR, transistor power |

## Results against the specification

Every row of the specification and of the project's own rows, worst over the corners at which it holds. The source column gives what each testbench simulates. The status is the sign-off's verdict, whose wording ("on the schematic") does not tell the model or the extracted leaves apart.

{chr(10).join(results)}

## Figures at each corner

{corner_table(values, corner_rows)}

## Curves

![Delay against code](delay_curves.png)

Delay of the extracted delay line against its code at every corner, relative to code 0 (delay_line testbench, {label}).

![Skew trajectory](calibration_trajectory.png)

Channel 1's skew against iteration from +80 ps and -80 ps at tt (model with the controller RTL and the tt block parameters, calibration testbench, {label}).

![Output spectrum](spectrum.png)

Spectrum of 8192 output samples after iteration 100 from +80 ps at tt (model, calibration testbench, {label}).

![Staircase](staircase.png)

Code error of both channels over the DC staircase at tt (transistors with the extracted clock core leaves, converter testbench, {label}).

![Drawn clock core](clock_core.png)

The drawn clock core (layout, `make layout`).
"""
    path = os.path.join(doc, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/invar_twin", help="sign-off run folder")
    parser.add_argument("--doc", default="doc", help="folder for the datasheet and its plots")
    parser.add_argument("--label", help="name of the run, for the captions")
    parser.add_argument("--model", default="build/model/invar_twin_model", help="model binary for the locked tone")
    options = parser.parse_args(argv)
    try:
        label = options.label or describe_run(options.run)
        write_datasheet(options.run, options.doc, label, options.model)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
