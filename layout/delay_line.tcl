# Sampling-clock delay line

source layout/common.tcl
set outdir $env(LAYOUT_OUT)
set ::top delay_line
cellname create $::top
load $::top

# Floorplan
set unit_pitch 2.4
set row_pitch 13.0
set units_per_row 34
set track_pitch 0.7
set codes {t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3}
set xa 3.0
set xb [expr {$xa + 3.08}]
set xu [expr {$xb + 2.3}]
set xend [expr {$xu + $units_per_row * $unit_pitch}]

# Loads of each tap, left to right, without the end dummies
# Segments are spread in two halves with the binary units between them.
proc row_loads {extra} {
    set half {t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6}
    return [concat $half [lrange $extra 0 1] $half [lrange $extra 2 3]]
}
set loads [list \
    [row_loads {b0 b3 b2 b3}] \
    [row_loads {b1 b3 b2 b3}] \
    [row_loads {b1 b3 b2 b3}] \
    [row_loads {b2 b3 vss b3}]]

proc track_y {ybot ctl} {
    set index [lsearch $::codes $ctl]
    return [expr {$ybot - 1.0 - $index * $::track_pitch}]
}

# Capacitor length, as in the schematic's unit
set cap_l 0.15

# One unit load, switch at xs and capacitor at xs + 1.2
# A dummy ties every terminal to vss, which is the rail at ybot.
proc unit {xs yd ybot ytap ctl dummy} {
    set xc [expr {$xs + 1.2}]
    set xcl [sd_x $xc $::cap_l -1]
    set xcr [sd_x $xc $::cap_l 1]
    device nfet_01v8 $xs $yd w 0.42 l 0.15 nf 1 guard 0
    device nfet_01v8 $xc $yd w 0.42 l $::cap_l nf 1 guard 0

    # Unused poly contacts need metal1 area
    pad metal1 $xs [expr {$yd + 0.485}] 0.37 0.23
    pad metal1 $xc [expr {$yd - 0.485}] 0.37 0.23

    # Capacitor plates to vss
    via1 $xcl $yd
    via1 $xcr $yd
    hwire metal2 $yd $xcl $xcr 0.26
    vwire metal2 $xcr $ybot $yd 0.26
    via1 $xcr $ybot

    # Switch to capacitor gate
    set xcap [expr {$xs + 0.22}]
    set ygate [expr {$yd + 0.485}]
    via1 $xcap $yd
    vwire metal2 $xcap $yd $ygate 0.2
    hwire metal2 $ygate $xcap $xc 0.2
    via1 $xc $ygate h

    # Switch gate to its code line
    set yctl [expr {$yd - 0.485}]
    via1 $xs $yctl h
    set xnode [expr {$xs - 0.22}]
    via1 $xnode $yd
    if {$dummy} {
        vwire metal2 $xs $ybot $yctl 0.2
        via1 $xs $ybot h
        hwire metal2 $yd $xnode $xcl 0.26
        return
    }
    if {$ctl eq "vss"} {
        vwire metal2 $xs $ybot $yctl 0.2
        via1 $xs $ybot h
    } else {
        set ytrack [track_y $ybot $ctl]
        vwire metal2 $xs $ytrack $yctl 0.2
        via2 $xs $ytrack
    }

    # Switch to the tap
    vwire metal2 $xnode $yd $ytap 0.2
    via2 $xnode $ytap
}

# Inverter at x, nfet ring bottom on ybot, pfet ring top on ytop
# Returns the gate wire's span and the output column.
proc inverter {x ybot ytop wn wp} {
    set hn [expr {($wn + 1.57) / 2.0}]
    set hp [expr {($wp + 1.66) / 2.0}]
    set yn [expr {$ybot + $hn}]
    set yp [expr {$ytop - $hp}]
    device nfet_01v8 $x $yn w $wn l 0.15 nf 1 guard 1 viagl 100
    device pfet_01v8 $x $yp w $wp l 0.15 nf 1 guard 1 viagl 100

    # Sources to their rings
    hwire metal1 $yn [expr {$x - 0.79}] [expr {$x - 0.22}] 0.23
    hwire metal1 $yp [expr {$x - 0.79}] [expr {$x - 0.22}] 0.23

    # Gates
    set ylow [expr {$yn + $wn / 2.0 + 0.275}]
    set yhigh [expr {$yp - $wp / 2.0 - 0.32}]
    vwire metal1 $x $ylow $yhigh 0.23
    pad metal1 $x [expr {$yn - $wn / 2.0 - 0.275}] 0.37 0.23
    pad metal1 $x [expr {$yp + $wp / 2.0 + 0.32}] 0.37 0.23

    # Drains
    set xout [expr {$x + 0.22}]
    via1 $xout $yn
    via1 $xout $yp
    vwire metal2 $xout $yn $yp 0.26
    return [list $ylow $yhigh $xout $yn $yp]
}

# Gate wire entry from metal2 at xfrom
proc gate_entry {xfrom x y} {
    via1 $xfrom $y h
    hwire metal1 $y $xfrom $x 0.23
}

set sizes {{1 3.5} {1.5 1.5}}
set xstrap_vss [expr {$xa - 2.0}]
set xstrap_vdd [expr {$xa - 2.8}]
set xmid [expr {$xa - 1.2}]
set ybase 10.0

for {set row 0} {$row < 4} {incr row} {
    set ybot [expr {$ybase + $row * $row_pitch}]
    set yd [expr {$ybot + 1.2}]
    set ytap [expr {$ybot + 2.5}]
    set ytop [expr {$ybot + 9.23}]
    set ymid [expr {$ytop + 0.6}]

    # Stage driving the tap and the stage after it
    lassign [lindex $sizes 0] wn wp
    lassign [inverter $xa $ybot $ytop $wn $wp] ylow yhigh xout
    via2 $xout $ytap
    hwire metal3 $ytap $xout $xend 0.4
    set ygate_odd [expr {$ybot + 3.3}]
    gate_entry $xmid $xa $ygate_odd
    if {$row == 0} {
        vwire metal2 $xmid [expr {$ybase - 9.0}] $ygate_odd 0.3
        set in_y [expr {$ybase - 9.0}]
    } else {
        vwire metal2 $xmid $ymid_below $ygate_odd 0.3
    }

    lassign [lindex $sizes 1] wn wp
    lassign [inverter $xb $ybot $ytop $wn $wp] ylow yhigh xout yn yp
    set xentry [expr {$xb - 0.6}]
    set ygate_even [expr {$ybot + 4.0}]
    via2 $xentry $ytap
    vwire metal2 $xentry $ytap $ygate_even 0.3
    gate_entry $xentry $xb $ygate_even

    # Stage output up to the next row
    vwire metal2 $xout $yp $ymid 0.26
    via2 $xout $ymid
    if {$row < 3} {
        hwire metal3 $ymid $xmid $xout 0.3
        via2 $xmid $ymid
    } else {
        set out_x [expr {$xout + 0.6}]
        set out_y $ymid
        hwire metal3 $ymid $xout $out_x 0.4
    }
    set ymid_below $ymid

    # One well for both pfets of the row
    rect nwell [expr {$xa - 1.06}] [expr {$ybot + 3.8}] [expr {$xb + 1.06}] [expr {$ytop + 0.27}]

    # Rails
    hwire metal1 $ybot $xstrap_vss $xu 0.3
    ptap_rail [expr {$xu - 0.3}] $xend $ybot
    via1 $xstrap_vss $ybot h
    hwire metal1 $ytop $xstrap_vdd [expr {$xb + 0.79}] 0.3
    via1 $xstrap_vdd $ytop h

    # Code line tracks
    foreach code $codes {
        set index [lsearch $codes $code]
        set xstrap [expr {$xend + 0.8 + $index * 0.8}]
        set ytrack [track_y $ybot $code]
        hwire metal3 $ytrack $xu $xstrap 0.3
        via3 $xstrap $ytrack
    }

    # Units, one orientation, a dummy at each end
    set row_loads [lindex $loads $row]
    for {set position 0} {$position < $units_per_row} {incr position} {
        set xs [expr {$xu + $position * $unit_pitch + 0.5}]
        if {$position == 0 || $position == $units_per_row - 1} {
            unit $xs $yd $ybot $ytap vss 1
        } else {
            unit $xs $yd $ybot $ytap [lindex $row_loads [expr {$position - 1}]] 0
        }
    }
}

# Supply straps and code line straps
set ylast [expr {$ybase + 3 * $row_pitch}]
vwire metal2 $xstrap_vss $ybase $ylast 0.4
vwire metal2 $xstrap_vdd [expr {$ybase + 9.23}] [expr {$ylast + 9.23}] 0.4
set ycode_low [track_y $ybase b3]
set ycode_high [expr {$ylast + 1.0}]
foreach code $codes {
    set index [lsearch $codes $code]
    set xstrap [expr {$xend + 0.8 + $index * 0.8}]
    vwire metal4 $xstrap $ycode_low $ycode_high 0.3
}

# Ports in schematic order
pin in metal2 $xmid $in_y 1
pin out metal3 $out_x $out_y 2
set index 3
foreach code $codes {
    set xstrap [expr {$xend + 0.8 + [lsearch $codes $code] * 0.8}]
    pin $code metal4 $xstrap $ycode_high $index
    incr index
}
pin vdd metal2 $xstrap_vdd [expr {$ylast + 9.23}] 14
pin vss metal2 $xstrap_vss $ybase 15

finish $outdir
quit -noprompt
