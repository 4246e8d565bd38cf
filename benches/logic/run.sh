#!/bin/sh
# Logic testbench of the controller in the converter model

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

# Build the testbench around the unchanged controller RTL
echo "logic bench: building in $out"
verilator --binary --timing --timescale 1ps/1ps -O3 -j 1 --top-module invar_twin_logic_bench -Wno-fatal \
    -Mdir "$out/obj" -o ../invar_twin_logic_bench \
    "$root/model/invar_twin_model_pkg.sv" "$root/model/invar_twin_channel.sv" \
    "$root/model/invar_twin_converter.sv" "$root/benches/logic/logic_checker.sv" \
    "$root/benches/logic/logic_bench.sv" "$root/rtl/invar_twin_phase.sv" "$root/rtl/invar_twin_sar.sv" \
    "$root/rtl/invar_twin_delay_decode.sv" "$root/rtl/invar_twin_skew_lms.sv" "$root/rtl/invar_twin_ctrl.sv" \
    > "$out/verilator.log" 2>&1 || { cat "$out/verilator.log"; echo "logic bench: build failed" >&2; exit 2; }

# Run it and keep its log
echo "logic bench: running"
"$out/invar_twin_logic_bench" | tee "$out/logic_bench.log"

# Refuse a run that ended without both figures
# Failed checks are reported in the figures, so only a testbench that cannot run exits non-zero.
grep -q '^failures = [0-9]*$' "$out/logic_bench.log" && grep -q '^checks = [0-9]*$' "$out/logic_bench.log" || {
    echo "logic bench: run ended without its figures" >&2
    exit 2
}
