# Bootstrapped sampling switch pair

source layout/common.tcl
set outdir $env(LAYOUT_OUT)

# Devices of one side, left to right, with the schematic's sizes
# w is a finger's width, so the main switch's 20 um is four fingers of 5 um.
set side_devices {
    {type nfet w 5 l 0.15 nf 4 sd {vin vout vin vout vin} gate g body vss}
    {type nfet w 4 l 0.15 nf 2 sd {vin cbn vin} gate g body vss}
    {type nfet w 1 l 0.15 nf 1 sd {pg cbn} gate g body vss}
    {type nfet w 0.42 l 0.15 nf 1 sd {pg cbn} gate trk body vss}
    {type nfet w 6 l 0.15 nf 2 sd {vss cbn vss} gate rel body vss}
    {type nfet w 4 l 0.15 nf 1 sd {rel vss} gate midb body vss}
    {type nfet w 1 l 0.15 nf 1 sd {trkb rel} gate trkb body vss}
    {type nfet w 4 l 0.15 nf 1 sd {midb vss} gate trkb body vss}
    {type nfet w 4 l 0.15 nf 1 sd {mida midb} gate vdd body vss}
    {type nfet w 4 l 0.15 nf 1 sd {g mida} gate cbp body vss}
    {type pfet w 1.5 l 0.15 nf 1 sd {g cbp} gate pg body cbp}
    {type pfet w 4 l 0.15 nf 4 sd {cbp vdd cbp vdd cbp} gate g body cbp}
    {type pfet w 0.42 l 0.15 nf 1 sd {pg vdd} gate trk body vdd}
    {type pfet w 0.42 l 0.15 nf 1 sd {rel vdd} gate midb body vdd}
}
set cap_size 13
set pg_cap_size 2
set shared {vdd vss trk trkb}
set ports {vin vout trk trkb vdd vss}
# trkb in the outermost column, so that its track lies next to the row with vss and vdd
# between it and the switch gate and trk
set edge {vin vout trk - vdd vss trkb}

# One side
set ::top bootstrap_side
cellname create $::top
load $::top
set places [mos_row 0 0 $side_devices $edge]
lassign [dict get $places _extent] xlow ylow xhigh yhigh

# Bootstrap capacitor beside the switch, bottom plate on the cbn track
set xcap [expr {$xhigh + 1.5 + $cap_size / 2.0 + 0.43}]
set ycap [expr {$cap_size / 2.0 - 6.5}]
device cap_mim_m3_1 $xcap $ycap w $cap_size l $cap_size
set half [expr {$cap_size / 2.0}]
set ylow [expr {min($ylow, $ycap - $half - 1.0)}]

# Top plate from the upper cbp track, bottom plate round the capacitor's foot
# to the metal4 strip that the generator puts on the bottom plate's far side
lassign [dict get $places cbp above] y x1 x2
via3 $x2 $y
hwire metal4 $y $x2 $xcap 0.6
vwire metal4 $xcap [expr {$ycap + $half - 1.0}] $y 0.6
lassign [dict get $places cbn below] y x1 x2
set yfoot [expr {$ycap - $half - 0.6}]
set xstrip [expr {$xcap + $half + 0.67}]
via3 $x2 $y
vwire metal4 $x2 $yfoot $y 0.6
hwire metal4 $yfoot $x2 $xstrip 0.6
vwire metal4 $xstrip $yfoot [expr {$ycap - $half + 1.0}] 0.48

# Load capacitor of pg under the lower channel, top plate up to a pg track and
# the bottom plate's metal4 strip up to vss, both left of the cbn foot
lassign [dict get $places pg below] ypg xpg1 xpg2
lassign [dict get $places vss below] yvss
lassign [dict get $places cbn below] ycbn xcbn1 xcbn2
set xsmall [expr {min(($xpg1 + $xpg2) / 2.0, $xcbn2 - 3.0)}]
if {$xsmall - 0.73 < $xpg1 + 0.3} {
    error "no room for the pg capacitor left of the cbn foot"
}
set ysmall [expr {$ylow - 2.5}]
device cap_mim_m3_1 $xsmall $ysmall w $pg_cap_size l $pg_cap_size
set xplate [expr {$xsmall - 0.73}]
set xbottom [expr {$xsmall + $pg_cap_size / 2.0 + 0.67}]
via3 $xplate $ypg
vwire metal4 $xplate $ysmall $ypg 0.4
via3 $xbottom $yvss
vwire metal4 $xbottom $ysmall $yvss 0.4
set ylow [expr {min($ylow, $ysmall - $pg_cap_size / 2.0 - 1.5)}]

set index 1
foreach net $ports {
    set side [dict get $places $net edge]
    set y [lindex [dict get $places $net $side] 0]
    set xcolumn [dict get $places $net column]
    pin $net metal3 $xcolumn $y $index
    dict set straps $net [list $xcolumn $y]
    incr index
}
finish $outdir

# Pair, the negative side mirrored below the positive one
set ::top bootstrap_switch
cellname create $::top
load $::top
set offset [expr {2 * $ylow - 1.5}]
getcell bootstrap_side child 0 0 parent 0 0
box values 0 0 0 0
getcell bootstrap_side v child 0 0 parent 0 [um $offset]

# Straps of the shared nets
foreach net $shared {
    lassign [dict get $straps $net] xstrap y
    via3 $xstrap $y
    via3 $xstrap [expr {$offset - $y}]
    vwire metal4 $xstrap [expr {min($y, $offset - $y)}] [expr {max($y, $offset - $y)}] 0.4
}

# Ports in schematic order
lassign [dict get $straps vin] xin yin
lassign [dict get $straps vout] xout yout
pin inp metal3 $xin $yin 1
pin inn metal3 $xin [expr {$offset - $yin}] 2
pin outp metal3 $xout $yout 3
pin outn metal3 $xout [expr {$offset - $yout}] 4
set index 5
foreach net {trk trkb vdd vss} {
    lassign [dict get $straps $net] xstrap y
    pin $net metal4 $xstrap $y $index
    incr index
}
finish $outdir
quit -noprompt
