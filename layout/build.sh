#!/bin/sh
# Clock core layout: draws each cell from its Magic script into build/layout.
# DRC, extraction and LVS of the drawn core are sign-off's (signoff/clock_core.toml), and the
# leaves are simulated from sign-off's own extraction in signoff/invar_twin.toml.

set -u
out=build/layout
kit=$PDK_ROOT/sky130A/libs.tech
rcfile=$kit/magic/sky130A.magicrc
mkdir -p $out
failed=0

for cell in "$@"; do
    echo "layout: drawing $cell"
    rm -f $out/$cell.gds $out/$cell.magic_drc.txt

    # Draw, with Magic's full rules at the end of the script
    LAYOUT_OUT=$out magic -dnull -noconsole -rcfile $rcfile layout/$cell.tcl \
        > $out/$cell.draw.log 2>&1 </dev/null
    if [ ! -s $out/$cell.gds ] || [ ! -s $out/$cell.magic_drc.txt ]; then
        echo "layout: $cell: drawing stopped, see $out/$cell.draw.log" >&2
        failed=1
    fi
done

if [ $failed != 0 ]; then
    echo "layout: FAILED" >&2
    exit 1
fi
echo "layout: drawn into $out"
