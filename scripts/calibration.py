#!/usr/bin/env python3
"""Calibration testbench."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import delay_fit
import interface_budget
import sampler_bandwidth
import skew
import sndr
from wrdata import BenchDataError

ROOT = Path(__file__).resolve().parents[1]
BODIES = ROOT / "benches" / "calibration"
MODEL = ROOT / "build" / "model" / "invar_twin_model"

PERIOD_S = 6.25e-9
DRIVER_S = 0.2e-9
MSB_STEP_V = 0.4
BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = (1e3, 100e9)

SKEWS_PS = (80, -80)
TONE_HZ = 15.1055e6
ITERATIONS = 100
MODEL_ARGUMENTS = [f"+freq_hz={TONE_HZ:.6g}", "+amplitude_dbfs=-1", "+phase_deg=0",
                   f"+iterations={ITERATIONS}", "+offset_ch1_mv=2.1213", "+offset_ch2_mv=-2.1213",
                   "+seed=1"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECKS = {
    "delay_sweep": ("Delay line sweep of the calibration testbench", ["delay_ns_code127"]),
    "decision": ("Comparator decision times of the calibration testbench",
                 ["t_sd_s", "decision_1mv_s", "decision_10uv_s"]),
    "noise": ("Comparator noise of the calibration testbench", ["preamp_gain", "top_cap_f"]),
    "settling": ("Sampler and DAC settling of the calibration testbench",
                 ["t_sd_s", "move_s", "strobe_s", "top_before_v", "top_moved_v", "top_reference_v",
                  "pre_moved_v", "pre_reference_v", "settle_error_mv"]),
}

# ngspice reports these and still exits 0
LOG_FAULTS = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|failed", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*=\s*(\S*)\s*$")


class CalibrationError(Exception):
    pass


def say(text):
    print(f"calibration: {text}", file=sys.stderr, flush=True)


def environment():
    """Run folder, header, netlist, corner name, temperature and t_logic from signoff."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_T_LOGIC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CalibrationError(f"{', '.join(missing)} not set; run it through signoff")
    values = {name: os.environ[name] for name in names}
    try:
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
        values["SIGNOFF_T_LOGIC"] = float(values["SIGNOFF_T_LOGIC"])
    except ValueError:
        raise CalibrationError("SIGNOFF_TEMP or SIGNOFF_T_LOGIC is not a number") from None
    return values


def deck_body(name):
    """Body of a deck: the delay-line testbench for the sweep, benches/calibration for the rest."""
    if name != "delay_sweep":
        return (BODIES / f"{name}.sp").read_text()

    # Point the testbench's own includes at benches/, since the deck runs in the run folder
    lines = (ROOT / "benches" / "delay_line.sp").read_text().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise CalibrationError("benches/delay_line.sp does not end with .end")
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith(("/", "$")):
            line = f".include {ROOT / 'benches' / words[1]}"
        body.append(line)

    # Loosen the sweep to reltol 1e-4 and trtol 2
    # The steps then scatter by about 0.2 ps rms, which the fit averages. At tt and sf_cold the
    # fitted segment delays moved by at most 0.55 ps and the bit delays by 0.12 ps against a 4 ps
    # largest step, and the sweep takes half the CPU time. A later .options line wins in ngspice.
    return "\n".join(body + [".options reltol=1e-4 trtol=2", ".end"]) + "\n"


def write_deck(folder, name, header, netlist):
    """The deck NAME.sp in the run folder: title, header, netlist, then the body."""
    title, _ = DECKS[name]
    body = deck_body(name)
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


RUNNING = []


def start_deck(folder, name):
    """Start ngspice in batch on one deck, its log in NAME.log."""
    log = open(Path(folder) / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    log.close()
    RUNNING.append(process)
    say(f"{name}: started")
    return process


def finish_deck(folder, name, process):
    """Wait for a deck, check its log, and return its figures and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0:
        raise CalibrationError(f"{name}: ngspice exited with {process.returncode}, see {name}.log")
    check_log(log, name)
    figures = read_figures(log, DECKS[name][1], name)
    say(f"{name}: done in {cpu_s:.1f} CPU seconds")
    return figures, cpu_s


def check_log(text, source):
    """Fail on the first line of a log that reports an error or an aborted run."""
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise CalibrationError(f"{source}: {faults[0]} (and {len(faults) - 1} more lines), see {source}.log")


def read_figures(text, names, source):
    """The named `name = number` lines of a log, each present once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise CalibrationError(f"{source}: {name} is not a number: {line.strip()!r}") from None
            if not math.isfinite(number):
                raise CalibrationError(f"{source}: {name} is not finite")
            if name in found:
                raise CalibrationError(f"{source}: {name} printed twice")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CalibrationError(f"{source}: no value for {', '.join(missing)}")
    return found


def decision_figures(figures):
    """Decision time at 1 mV and the regeneration time constant from the 0.01 mV decision."""
    milli = figures["decision_1mv_s"]
    micro = figures["decision_10uv_s"]
    if milli <= 0 or micro <= 0:
        raise CalibrationError("a decision measure failed")
    if micro <= milli:
        raise CalibrationError(f"0.01 mV decided in {micro:.4g} s, no later than 1 mV in {milli:.4g} s")
    return milli, (micro - milli) / math.log(100)


def read_noise_spectrum(path):
    """Frequency and output noise density columns of the noise run."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CalibrationError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 20:
        raise CalibrationError(f"{path}: expected two columns and at least 20 rows, got {rows.shape}")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0) or np.any(rows[:, 1] < 0):
        raise CalibrationError(f"{path}: frequencies must rise and densities be finite and positive")
    low, high = NOISE_BAND_HZ
    if rows[0, 0] > low * 1.01 or rows[-1, 0] < high * 0.99:
        raise CalibrationError(f"{path}: spans {rows[0, 0]:.3g} to {rows[-1, 0]:.3g} Hz, not the whole band")
    return rows[:, 0], rows[:, 1]


def integrated_noise(frequency, density):
    """rms of a noise density in V/sqrt(Hz), trapezoidal in frequency."""
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def ktc_noise(capacitance_f, temperature_c):
    """Differential rms kT/C noise of two sampled plates of the given capacitance each."""
    if capacitance_f <= 0:
        raise CalibrationError(f"top-plate capacitance {capacitance_f} F")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_f)


def settling_figures(figures, t_logic):
    """Input-referred error at the strobe after the MSB move, the settling window and tau.

    The settling deck refers the error to the input itself, through the reference copy's ratio of
    preamplifier output to top plates at that strobe; the settling testbench's row reads the same.
    """
    if figures["t_sd_s"] <= 0 or figures["strobe_s"] <= 0:
        raise CalibrationError("the strobe measure of the settling run failed")
    error = figures["settle_error_mv"] * 1e-3
    window = PERIOD_S / 2 + figures["t_sd_s"] - t_logic - DRIVER_S
    if window <= 0:
        raise CalibrationError(f"settling window {window:.3g} s")
    if not 0 < error < MSB_STEP_V:
        raise CalibrationError(f"settling error {error:.3g} V after the {MSB_STEP_V} V move")
    return error, window, window / math.log(MSB_STEP_V / error)


def sampler_figure(path):
    """Worst tracking bandwidth in Hz over both sides' steps."""
    try:
        found = sampler_bandwidth.bandwidths(sampler_bandwidth.read_table(path))
    except BenchDataError as error:
        raise CalibrationError(f"sampler: {error}") from None
    if sorted(side for side, _ in found) != ["n", "p"]:
        raise CalibrationError(f"sampler: steps found {sorted(found)}, one a side expected")
    return min(found.values()) * 1e6


def write_parameters(path, parameters, corner):
    """The model's parameter file, one `name = value` a line."""
    lines = [f"* Model parameters from the calibration testbench at {corner}"]
    lines += [f"{name} = {value:.9e}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def trajectory_residual(path):
    """Mean |skew| in ps over the settled iterations of a model trajectory."""
    try:
        return skew.residual_skew_ps(skew.read_trajectory(str(path)))
    except sndr.RecordError as error:
        raise CalibrationError(f"trajectory: {error}") from None


def record_sndr(path):
    """SNDR in dB of a model record on the test tone."""
    try:
        value = float(sndr.record_sndr_db(str(path), TONE_HZ))
    except sndr.RecordError as error:
        raise CalibrationError(f"SNDR: {error}") from None
    if not math.isfinite(value):
        raise CalibrationError(f"SNDR of {path} is not finite")
    return value


def run_model(folder, parameters_path):
    """Both model runs, their residual skews and the lower SNDR, with the CPU seconds."""
    if not os.access(MODEL, os.X_OK):
        raise CalibrationError(f"{MODEL.relative_to(ROOT)} is not built yet (make model), so the model "
                               "figures cannot be given")
    runs = {}
    for skew in SKEWS_PS:
        label = "late" if skew > 0 else "early"
        trajectory = Path(folder) / f"trajectory_{label}.txt"
        record = Path(folder) / f"record_{label}.txt"
        command = [str(MODEL), f"+params={parameters_path}", f"+skew_ps={skew}", *MODEL_ARGUMENTS,
                   f"+trajectory={trajectory}", f"+record={record}"]
        log = open(Path(folder) / f"model_{label}.log", "w")
        runs[label] = (subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT),
                       trajectory, record)
        RUNNING.append(runs[label][0])
        log.close()
        say(f"model from {skew:+d} ps: started")

    cpu_s = 0.0
    for label, (process, _, _) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu_s += usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise CalibrationError(f"model run {label} exited with {process.returncode}, see model_{label}.log")

    figures = {}
    sndr_values = []
    for label, (_, trajectory, record) in runs.items():
        figures[f"residual_skew_{label}_ps"] = trajectory_residual(trajectory)
        sndr_values.append(record_sndr(record))
        figures[f"sndr_{label}_db"] = sndr_values[-1]
    figures["sndr_db"] = min(sndr_values)
    return figures, cpu_s


def main():
    try:
        setting = environment()
    except CalibrationError as error:
        say(f"error: {error}")
        return 2
    folder = setting["SIGNOFF_DIR"]
    corner = setting["SIGNOFF_CORNER"]
    Path(folder, ".spiceinit").write_text(SPICEINIT)
    cpu = {}
    started = time.time()

    try:
        # Decks into the run folder
        for name in DECKS:
            write_deck(folder, name, setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"])
        say(f"decks written in {folder} for {corner}")

        # One run at a time, since signoff gives the testbench one core
        results = {}
        for name in DECKS:
            results[name], cpu[name] = finish_deck(folder, name, start_deck(folder, name))

        # Delay line fit
        try:
            delays = [delay * 1e-9 for delay in delay_fit.read_delays(Path(folder) / "delays.dat")]
            segment_delays, bit_delays = delay_fit.fit_delays(delays)
            agreement, worst_code = delay_fit.agreement(delays, segment_delays, bit_delays)
        except (OSError, ValueError) as error:
            raise CalibrationError(f"delay fit: {error}") from None
        say(f"delay fit: largest difference at code {worst_code}")

        # Block figures
        decision, regeneration = decision_figures(results["decision"])
        gain = results["noise"]["preamp_gain"]
        if gain <= 1:
            raise CalibrationError(f"preamplifier gain {gain:.3g}")
        top_cap = results["noise"]["top_cap_f"]
        output_noise = integrated_noise(*read_noise_spectrum(Path(folder) / "noise.dat"))
        error, settle_window, settle_tau = settling_figures(results["settling"], setting["SIGNOFF_T_LOGIC"])
        t_sd = results["settling"]["t_sd_s"]
        try:
            decision_window = interface_budget.decision_budget_ns() * 1e-9
        except interface_budget.BudgetError as error:
            raise CalibrationError(str(error)) from None

        parameters = {}
        for line, delay in enumerate(segment_delays):
            parameters[f"segment_delay_s_{line}"] = delay
        for line, delay in enumerate(bit_delays):
            parameters[f"bit_delay_s_{line}"] = delay
        parameters["sampler_bandwidth_hz"] = sampler_figure(Path(folder) / "sampler.dat")
        parameters["settle_tau_s"] = settle_tau
        parameters["settle_window_s"] = settle_window
        parameters["comparator_noise_v"] = output_noise / gain
        parameters["comparator_decision_s"] = decision
        parameters["comparator_tau_s"] = regeneration
        parameters["decision_window_s"] = decision_window
        parameters["ktc_noise_v"] = ktc_noise(top_cap, setting["SIGNOFF_TEMP"])
        parameters_path = Path(folder) / "model_params.txt"
        write_parameters(parameters_path, parameters, corner)
        say(f"parameters written to {parameters_path}")

        # Block figures for the datasheet
        print(f"delay_agreement_ps = {agreement * 1e12:.4f}")
        for line, delay in enumerate(segment_delays):
            print(f"segment_delay_ps_{line} = {delay * 1e12:.4f}")
        for line, delay in enumerate(bit_delays):
            print(f"bit_delay_ps_{line} = {delay * 1e12:.4f}")
        print(f"sampler_bandwidth_mhz = {parameters['sampler_bandwidth_hz'] / 1e6:.2f}")
        print(f"settle_error_mv = {error * 1e3:.4f}")
        print(f"settle_tau_ns = {settle_tau * 1e9:.4f}")
        print(f"settle_window_ns = {settle_window * 1e9:.4f}")
        print(f"t_sd_ns = {t_sd * 1e9:.4f}")
        print(f"t_sd_decision_run_ns = {results['decision']['t_sd_s'] * 1e9:.4f}")
        print(f"preamp_gain = {gain:.3f}")
        print(f"comparator_noise_mv = {parameters['comparator_noise_v'] * 1e3:.4f}")
        print(f"comparator_decision_ns = {decision * 1e9:.4f}")
        print(f"comparator_tau_ps = {regeneration * 1e12:.3f}")
        print(f"decision_window_ns = {decision_window * 1e9:.4f}")
        print(f"top_plate_cap_pf = {top_cap * 1e12:.4f}")
        print(f"ktc_noise_mv = {parameters['ktc_noise_v'] * 1e3:.4f}")
        sys.stdout.flush()

        # Model from both skews
        figures, cpu["model"] = run_model(folder, parameters_path)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except CalibrationError as error:
        say(f"error: {error}")
        # stop a sweep or model run still going, so no simulation outlives the testbench
        for process in RUNNING:
            if process.returncode is None:
                process.kill()
                process.wait()
        return 1
    finally:
        for name, seconds in cpu.items():
            say(f"{name}: {seconds:.1f} CPU seconds")
        say(f"{time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
