#!/bin/sh
# Logic testbench and reset test of the controller
set -u
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
status=0

# Run the self-checking testbench around the model
sh benches/logic/run.sh "$work/bench" || status=1

# Run the reset test in Icarus
SIGNOFF_DIR="$work/reset" sh scripts/reset_test.sh || status=1

exit $status
