# Extraction of one drawn cell

set cell $env(LAYOUT_CELL)
cd $env(LAYOUT_OUT)
load $cell
select top cell
extract no resistance
extract do local
extract all

# Devices only, for netgen
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.lvs.spice

# Wiring capacitance only, no resistance
ext2spice cthresh 0
ext2spice -o $cell.pex.spice
quit -noprompt
