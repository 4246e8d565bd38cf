#!/bin/sh
# Clock core layout build and checks

set -u
out=build/layout
kit=$PDK_ROOT/sky130A/libs.tech
rcfile=$kit/magic/sky130A.magicrc
mkdir -p $out
failed=0
summary=""
draw_only=0
if [ "${1:-}" = "--draw-only" ]; then
    draw_only=1
    shift
fi

fail() {
    echo "layout: $1: $2" >&2
    failed=1
}

for cell in "$@"; do
    echo "layout: drawing $cell"
    rm -f $out/$cell.gds $out/$cell.magic_drc.txt $out/$cell.lvs.txt $out/$cell.lyrdb \
        $out/$cell.lvs.spice $out/$cell.pex.spice $out/$cell.schematic.spice

    # Draw, with Magic's full rules at the end of the script
    LAYOUT_OUT=$out magic -dnull -noconsole -rcfile $rcfile layout/$cell.tcl \
        > $out/$cell.draw.log 2>&1 </dev/null
    if [ ! -s $out/$cell.gds ] || [ ! -s $out/$cell.magic_drc.txt ]; then
        fail $cell "drawing stopped, see $out/$cell.draw.log"
        continue
    fi
    [ $draw_only = 1 ] && continue
    magic_errors=$(sed -n 's/^errors //p' $out/$cell.magic_drc.txt)
    [ "$magic_errors" = 0 ] || fail $cell "$magic_errors Magic DRC errors, see $out/$cell.magic_drc.txt"

    # Kit's KLayout deck, one thread
    echo "layout: KLayout DRC of $cell"
    klayout -b -r $kit/klayout/drc/sky130A_mr.drc -rd input=$PWD/$out/$cell.gds \
        -rd report=$PWD/$out/$cell.lyrdb -rd top_cell=$cell -rd thr=1 \
        -rd feol=1 -rd beol=1 -rd offgrid=1 > $out/$cell.klayout.log 2>&1
    klayout_errors=$(python3 layout/drc_count.py $out/$cell.lyrdb $cell) || klayout_errors=unread
    [ "$klayout_errors" = 0 ] || fail $cell "$klayout_errors KLayout DRC errors, see $out/$cell.lyrdb"

    # Extraction, devices for netgen and wiring capacitance for reference
    echo "layout: extracting $cell"
    (cd $out && LAYOUT_CELL=$cell LAYOUT_OUT=. magic -dnull -noconsole -rcfile $rcfile \
        ../../layout/extract.tcl > $cell.extract.log 2>&1 </dev/null)
    if [ ! -s $out/$cell.lvs.spice ] || [ ! -s $out/$cell.pex.spice ]; then
        fail $cell "extraction stopped, see $out/$cell.extract.log"
        continue
    fi
    wiring=$(awk '$1 ~ /^C/ {value = $4; scale = 1
        if (value ~ /f$/) {sub(/f$/, "", value); scale = 1}
        else if (value ~ /p$/) {sub(/p$/, "", value); scale = 1000}
        total += value * scale} END {printf "%.1f", total}' $out/$cell.pex.spice)

    # LVS against the flattened schematic
    echo "layout: LVS of $cell"
    python3 layout/flat_schematic.py spice/$cell.spice $cell $out/$cell.schematic.spice \
        || { fail $cell "schematic not read"; continue; }
    netgen -batch lvs "$out/$cell.lvs.spice $cell" "$out/$cell.schematic.spice $cell" \
        $kit/netgen/sky130A_setup.tcl $out/$cell.lvs.txt > $out/$cell.netgen.log 2>&1
    if grep -q "^Final result: Circuits match uniquely" $out/$cell.lvs.txt 2>/dev/null \
        && ! grep -q "Property errors were found" $out/$cell.lvs.txt; then
        lvs=match
    else
        lvs=MISMATCH
        fail $cell "LVS mismatch, see $out/$cell.lvs.txt"
    fi
    devices=$(grep -c '^X' $out/$cell.lvs.spice)
    summary="$summary$(printf '%-18s %6s %8s %9s %7s %10s' $cell "$magic_errors" "$klayout_errors" $lvs $devices $wiring)
"
done

if [ $draw_only = 1 ]; then
    [ $failed = 0 ] || exit 1
    echo "layout: drawn, not checked"
    exit 0
fi

echo
printf '%-18s %6s %8s %9s %7s %10s\n' cell magic klayout lvs devices wiring_fF
printf '%s' "$summary"
if [ $failed != 0 ]; then
    echo "layout: FAILED" >&2
    exit 1
fi
echo "layout: every cell clean and matched"
