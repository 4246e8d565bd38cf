#!/bin/sh
# Controller reset test in Icarus
set -eu
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/reset_test}
mkdir -p "$work"

# Compile
echo "reset_test: compiling into $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_test.vvp" benches/reset_test.sv \
    rtl/invar_twin_phase.sv rtl/invar_twin_sar.sv rtl/invar_twin_delay_decode.sv \
    rtl/invar_twin_skew_lms.sv rtl/invar_twin_ctrl.sv

# Run and pass the count on
echo "reset_test: running"
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1 || {
    cat "$work/reset_test.log"
    echo "reset_test: simulation failed" >&2
    exit 1
}
grep -v '^reset_unknown_outputs' "$work/reset_test.log" || true
count=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")
if [ -z "$count" ]; then
    echo "reset_test: no count in $work/reset_test.log" >&2
    exit 1
fi
echo "reset_unknown_outputs = $count"
