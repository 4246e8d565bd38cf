#!/usr/bin/env python3
"""Calibration runs of the real-number model."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import skew  # noqa: E402
import sndr  # noqa: E402
from sndr import RecordError  # noqa: E402

PHASE_STEP_DEG = 2.25
PARALLEL_RUNS = 3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def picoseconds(text):
    """Skew in ps from `-60p`, `-60ps` or `-60e-12`."""
    lowered = text.strip().lower()
    if lowered.endswith("ps"):
        return float(lowered[:-2])
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix] * 1e12
    return float(lowered) * 1e12


def run_model(arguments, phase_deg, name):
    trajectory = os.path.join(arguments.out, f"{name}.trajectory")
    record = os.path.join(arguments.out, f"{name}.record")
    command = [arguments.model, f"+params={arguments.params}", f"+skew_ps={arguments.skew_ps}",
               f"+freq_hz={arguments.freq}", f"+phase_deg={phase_deg}", f"+seed={arguments.seed}",
               f"+iterations={arguments.iterations}", f"+trajectory={trajectory}", f"+record={record}"]
    with open(os.path.join(arguments.out, f"{name}.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RecordError(f"model run {name} failed with status {status}, see {arguments.out}/{name}.log")

    rows = skew.read_trajectory(trajectory)
    channels, codes = sndr.read_record(record)
    return {
        "rows": rows,
        "residual_ps": skew.residual_skew_ps(rows),
        "sndr_db": sndr.sndr_db(sndr.code_volts(codes), arguments.freq),
        "image_ps": skew.image_skew_s(channels, codes, arguments.freq) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="build/model/invar_twin_model")
    parser.add_argument("--params", required=True)
    parser.add_argument("--freq", type=float, default=15.1055e6)
    parser.add_argument("--skew", default="80p", help="starting skew, for example -60p")
    parser.add_argument("--phase", type=float, default=0.0, help="start phase in degrees")
    parser.add_argument("--phases", type=int, default=1, help="start phases within one 2.25 degree step")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--iterations", type=int, default=100)
    parser.add_argument("--out", default="build/cal")
    arguments = parser.parse_args(argv)
    arguments.skew_ps = picoseconds(arguments.skew)

    if not os.path.isfile(arguments.params):
        print(f"cal: no parameter file {arguments.params}; the calibration testbench writes it, "
              f"or give PARAMS=tests/cases/model_params_tt.txt", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    print(f"cal: {arguments.params}, tone {arguments.freq:.7g} Hz, skew {arguments.skew_ps:g} ps, "
          f"seed {arguments.seed}", flush=True)

    try:
        # One run with its trajectory
        if arguments.phases <= 1:
            result = run_model(arguments, arguments.phase, "run")
            print("iteration code skew_ps")
            for iteration, code, skew_ps in result["rows"]:
                print(f"{iteration} {code} {skew_ps:.2f}")
            print(f"residual_skew_ps = {result['residual_ps']:.3f}")
            print(f"sndr_db = {result['sndr_db']:.3f}")
            print(f"record_image_skew_ps = {result['image_ps']:.3f}")
            return 0

        # Start phases spread over one step of the locked tone
        phases = [arguments.phase + PHASE_STEP_DEG * index / arguments.phases
                  for index in range(arguments.phases)]
        print(f"cal: {len(phases)} start phases from {phases[0]:.4f} to {phases[-1]:.4f} degrees, "
              f"{PARALLEL_RUNS} at a time", flush=True)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            results = list(pool.map(lambda item: run_model(arguments, item[1], f"phase_{item[0]:02d}"),
                                    enumerate(phases)))
        print("phase_deg final_code residual_skew_ps sndr_db")
        for phase, result in zip(phases, results):
            print(f"{phase:.4f} {result['rows'][-1][1]} {result['residual_ps']:.3f} {result['sndr_db']:.3f}")
        phase, residual = skew.worst({f"{phase:.4f}": result["residual_ps"]
                                      for phase, result in zip(phases, results)})
        print(f"worst_residual_skew_ps = {residual:.3f} at {phase} degrees")
        print(f"lowest_sndr_db = {min(result['sndr_db'] for result in results):.3f}")
    except RecordError as error:
        print(f"cal: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
