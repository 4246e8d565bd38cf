# Sampling and strobe clock buffer

source layout/common.tcl
set outdir $env(LAYOUT_OUT)

# Inverter as an nfet and a pfet
proc inv {in out wn wp {l 0.15}} {
    return [list \
        [list type nfet w $wn l $l nf 1 sd [list vss $out] gate $in body vss] \
        [list type pfet w $wp l $l nf 1 sd [list vdd $out] gate $in body vdd]]
}

# Transmission gate, nfet on en and pfet on enb
proc tg {a b en enb} {
    return [list \
        [list type nfet w 0.42 l 0.15 nf 1 sd [list $a $b] gate $en body vss] \
        [list type pfet w 0.84 l 0.15 nf 1 sd [list $a $b] gate $enb body vdd]]
}

# Two-input NOR, series pfets from vdd through mid
proc nor {a b out mid wn wp} {
    return [list \
        [list type nfet w $wn l 0.15 nf 1 sd [list vss $out] gate $a body vss] \
        [list type nfet w $wn l 0.15 nf 1 sd [list $out vss] gate $b body vss] \
        [list type pfet w $wp l 0.15 nf 1 sd [list vdd $mid] gate $a body vdd] \
        [list type pfet w $wp l 0.15 nf 1 sd [list $mid $out] gate $b body vdd]]
}

# Two-input NAND, series nfets from out through mid
proc nand {a b out mid wn wp} {
    return [list \
        [list type pfet w $wp l 0.15 nf 1 sd [list vdd $out] gate $a body vdd] \
        [list type pfet w $wp l 0.15 nf 1 sd [list $out vdd] gate $b body vdd] \
        [list type nfet w $wn l 0.15 nf 1 sd [list $out $mid] gate $a body vss] \
        [list type nfet w $wn l 0.15 nf 1 sd [list $mid vss] gate $b body vss]]
}

# Clock phases, retiming flop, strobe delay and strobe enable latch
# The flop is drawn from its output back, so dl_in stays short at the left edge,
# and the strobe path ends at the right edge, where strobe and strobe_en leave.
set flop_row [concat \
    [inv clk ckb 1 2] \
    [inv ckb ck 1 2] \
    [inv slave dl_in 1.5 1.5] \
    [tg slavefb slave ckb ck] \
    [inv slaveb slavefb 0.42 0.84] \
    [inv slave slaveb 0.42 0.84] \
    [tg masterb slave ck ckb] \
    [tg masterfb master ck ckb] \
    [inv masterb masterfb 0.42 0.84] \
    [inv master masterb 0.42 0.84] \
    [tg trk_req master ckb ck] \
    [inv ckb sd1 0.42 0.84 0.55] \
    [inv sd1 sd2 0.42 0.84 0.55] \
    [inv sd2 sd3 0.42 0.84 0.55] \
    [inv sd3 sd4 0.42 0.84 0.55] \
    [inv sd4 sdb 0.42 0.84] \
    [inv sdb sdd 0.42 0.84] \
    [tg strobe_en enl sdb sdd] \
    [inv enl enlb 0.42 0.84] \
    [inv enlb enlq 0.42 0.84] \
    [tg enlq enl sdd sdb] \
    [nand sdd enlq strobeb strobe_mid 0.84 0.84] \
    [inv strobeb strobe 1 2]]

# Non-overlapping track buffer
set track_row [concat \
    [inv dl_out dlb 1 2] \
    [inv dlb dlt 0.42 0.84] \
    [nor dlb trkb trkpre trk_mid 0.84 3] \
    [inv trkpre trkmid 1 2] \
    [inv trkmid trk 6 6] \
    [nor dlt trk trkbpre trkb_mid 0.42 1.68] \
    [inv trkbpre trkbmid 1 2] \
    [inv trkbmid trkb 1 6]]

# Supplies take the same two columns in both rows, and the core's metal4
# runs down from dl_in and up from trk and trkb, so their columns differ
set flop_edge {vdd vss clk dl_in}
set flop_right {trk_req strobe_en strobe}
set track_edge {vdd vss dl_out - trk trkb}

# Each row is a cell of its own
proc row_cell {name devices edge {right {}}} {
    set ::top $name
    cellname create $name
    load $name
    set places [mos_row 0 0 $devices $edge $right]
    finish $::outdir
    return $places
}
set ::outdir $outdir
set lower [row_cell clock_buffer_track $track_row $track_edge]
set upper [row_cell clock_buffer_flop $flop_row $flop_edge $flop_right]

set ::top clock_buffer
cellname create $::top
load $::top
set offset [expr {[lindex [dict get $lower _extent] 3] - [lindex [dict get $upper _extent] 1] + 1.5}]
box values 0 0 0 0
getcell clock_buffer_track child 0 0 parent 0 0
getcell clock_buffer_flop child 0 0 parent 0 [um $offset]

# Supplies joined on metal4
foreach net {vdd vss} {
    set x [dict get $lower $net column]
    set y1 [lindex [dict get $lower $net [dict get $lower $net edge]] 0]
    set y2 [expr {$offset + [lindex [dict get $upper $net [dict get $upper $net edge]] 0]}]
    via3 $x $y1
    via3 $x $y2
    vwire metal4 $x $y1 $y2 0.4
}

# Ports in schematic order, at the left end of their tracks
set index 1
foreach net {clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd vss} {
    if {[dict exists $upper $net column]} {
        set places $upper
        set dy $offset
    } else {
        set places $lower
        set dy 0
    }
    set x [dict get $places $net column]
    set y [expr {$dy + [lindex [dict get $places $net [dict get $places $net edge]] 0]}]
    if {$net in {vdd vss}} {
        pin $net metal4 $x $y $index
    } else {
        pin $net metal3 $x $y $index
    }
    incr index
}
finish $outdir
quit -noprompt
