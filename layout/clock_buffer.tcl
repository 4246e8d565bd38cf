# Sampling and strobe clock buffer

source layout/common.tcl
set outdir $env(LAYOUT_OUT)
set ::top clock_buffer
cellname create $::top
load $::top

# Gate of an nfet under a pfet, as {nmos_gate pmos_gate wn wp l}
proc inv {in wn wp {l 0.15}} {
    return [list $in $in $wn $wp $l]
}

# MOS load on a net, as {net net wn wp l} between two rail columns
proc capacitor {net wn wp l} {
    return [list $net $net $wn $wp $l]
}

# Transmission gate, nfet on en and pfet on enb
proc tg {en enb} {
    return [list $en $enb 0.42 0.84 0.15]
}

# Diffusion strips, left to right
# A contact column is {nmos_net pmos_net}. Neighbouring gates of a strip share the
# column between them, so they must have the same widths. A number ahead of a strip
# is its column pitch from the strip before. The track buffer comes first, so that
# dl_out is near the core's axis, and trkb sits 0.8 um left of trk. The switch's straps
# are a column further apart, so the core jogs trkb over to its strap.
set rails {vss vdd}
set strips [list \
    [list $rails [inv dl_out 1 2] {dlb dlb}] \
    [list $rails [inv dlb 0.42 0.84] {dlt dlt}] \
    [list {trkbpre vdd} [inv trk 0.42 1.68] {vss trkb_mid} [inv dlt 0.42 1.68] {trkbpre trkbpre}] \
    [list $rails [inv trkbpre 1 0.42] {trkbmid trkbmid}] \
    [list $rails [inv trkbmid 0.7 6] {trkb trkb}] \
    [list 0.8 {trk trk} [inv trkmid 6 2] $rails] \
    [list {trkmid trkmid} [inv trkpre 0.42 1] $rails] \
    [list {trkpre trkpre} [inv trkb 0.84 1] {vss trk_mid} [inv dlb 0.84 1] {trkpre vdd}] \
    [list {trk_req trk_req} [tg ckb ck] {master master} [tg ck ckb] {masterfb masterfb} \
        [inv masterb 0.42 0.84] $rails [inv master 0.42 0.84] {masterb masterb} \
        [tg ck ckb] {slave slave} [tg ckb ck] {slavefb slavefb} \
        [inv slaveb 0.42 0.84] $rails [inv slave 0.42 0.84] {slaveb slaveb}] \
    [list $rails [inv slave 1.5 1.5] {dl_in dl_in}] \
    [list {ck ck} [inv ckb 1 2] $rails [inv clk 1 2] {ckb ckb}] \
    [list $rails [inv clk 1.26 2.52] {sdc sdc}] \
    [list $rails [inv sdc 2.52 2.52] {sd1 sd1}] \
    [list $rails [capacitor sd1 4 4 3.8] $rails] \
    [list {sd2 sd2} [inv sd1 2.52 5.04] {vss sd2_mid} [inv enlb 2.52 5.04] {sd2 vdd}] \
    [list $rails [capacitor sd2 4 4 2.35] $rails] \
    [list $rails [inv sd2 2 4] {sdo sdo}] \
    [list $rails [inv sdo 3 6] {strobe strobe}] \
    [list {sdb sdb} [inv sd2 0.42 0.84] $rails [inv sdb 0.42 0.84] {sdd sdd}] \
    [list {strobe_en strobe_en} [tg sdb sdd] {enl enl} [tg sdd sdb] {enlq enlq} \
        [inv enlb 0.42 0.84] $rails [inv enl 0.42 0.84] {enlb enlb}]]

# Place columns and gates along x
set x 0
set columns {}
set gates {}
set strip_index -1
foreach strip $strips {
    incr strip_index
    if {[string is double -strict [lindex $strip 0]]} {
        set x [expr {$x + [lindex $strip 0]}]
        set strip [lrange $strip 1 end]
    } elseif {$columns ne {}} {
        set x [expr {$x + 0.6}]
    }
    set previous {}
    foreach item $strip {
        if {[llength $item] == 2} {
            if {$previous ne {}} {
                set x [expr {$x + [lindex $previous 4] / 2.0 + 0.145}]
            }
            lappend columns [list $x {*}$item [lrange $previous 2 3] $strip_index]
            dict lappend extent $strip_index $x
            continue
        }
        if {$previous ne {} && [lrange $previous 2 3] ne [lrange $item 2 3]} {
            error "clock_buffer: shared column between unequal widths at x $x"
        }
        if {[lindex $columns end 3] eq {}} {
            lset columns end 3 [lrange $item 2 3]
        }
        set x [expr {$x + [lindex $item 4] / 2.0 + 0.145}]
        lappend gates [list $x {*}$item $strip_index]
        set previous $item
    }
}

# Where each net is reached
# A gate shared by both devices is reached anywhere along its li line, a split gate
# only on its own side. A drain on both sides gets a metal2 link from nfet to pfet.
set points [dict create]
foreach gate $gates {
    lassign $gate xg nmos_gate pmos_gate
    if {$nmos_gate eq $pmos_gate} {
        dict lappend points $nmos_gate [list gate $xg]
    } else {
        dict lappend points $nmos_gate [list gate_n $xg]
        dict lappend points $pmos_gate [list gate_p $xg]
    }
}
set drains [dict create]
foreach column $columns {
    lassign $column xc nmos_net pmos_net
    if {$nmos_net ni $rails} {dict lappend drains $nmos_net [list $xc n]}
    if {$pmos_net ni $rails} {dict lappend drains $pmos_net [list $xc p]}
}
dict for {net list} $drains {
    if {[llength $list] == 1 && ![dict exists $points $net]} continue
    foreach xc [lsort -unique -real [lmap item $list {lindex $item 0}]] {
        set sides {}
        foreach item $list {
            if {[lindex $item 0] == $xc} {lappend sides [lindex $item 1]}
        }
        set kind [expr {[llength $sides] == 2 ? "link" : "stub_$sides"}]
        dict lappend points $net [list $kind $xc]
    }
}

# Gate inputs that are ports come in on metal2 stacks
proc gate_x {net} {
    foreach gate $::gates {
        if {[lindex $gate 1] eq $net} {return [lindex $gate 0]}
    }
    error "clock_buffer: no gate on $net"
}
set stacks [dict create dl_out -0.7 clk [expr {[gate_x clk] - 0.22}]]
dict for {net xs} $stacks {
    dict lappend points $net [list stack $xs]
}

# Track parts: split gates need low and high tracks, joined through a link
set parts {}
dict for {net list} $points {
    if {[llength $list] < 2} continue
    set kinds [lmap point $list {lindex $point 0}]
    if {"gate_n" in $kinds && "gate_p" in $kinds} {
        set links [lsearch -all -inline -index 0 $list link]
        if {$links eq {}} {error "clock_buffer: $net has split gates and no link"}
        lappend parts [list $net low [lsearch -all -inline -index 0 -not $list gate_p]]
        lappend parts [list $net high [concat [lsearch -all -inline -index 0 $list gate_p] $links]]
    } elseif {"gate_n" in $kinds} {
        lappend parts [list $net low $list]
    } elseif {"gate_p" in $kinds} {
        lappend parts [list $net high $list]
    } else {
        lappend parts [list $net mid $list]
    }
}

# Pack tracks, lowest free first
# High tracks sit above every low track they pass and above 1.5 um, so that the two
# li lines of a split gate never meet.
set pitch 0.4
proc track_y {index} {
    return [expr {0.35 + $index * $::pitch}]
}
proc overlaps {a1 a2 b1 b2 {margin 0.5}} {
    return [expr {$a1 < $b2 + $margin && $b1 < $a2 + $margin}]
}
set spans {}
foreach part $parts {
    set xs [lmap point [lindex $part 2] {lindex $point 1}]
    lappend spans [list {*}$part [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set occupied [dict create]
set routes {}
foreach class {low mid high} {
    foreach span [lsort -real -index 3 [lsearch -all -inline -index 1 $spans $class]] {
        lassign $span net class list xmin xmax
        set index 0
        if {$class eq "high"} {
            set index 3
            foreach route [lsearch -all -inline -index 1 $routes low] {
                if {[overlaps $xmin $xmax {*}[lrange $route 4 5]]} {
                    set index [expr {max($index, [lindex $route 2] + 1)}]
                }
            }
        }
        while {[dict exists $occupied $index] && [lsearch -exact [lmap used [dict get $occupied $index] {
                overlaps $xmin $xmax {*}$used}] 1] >= 0} {
            incr index
        }
        dict lappend occupied $index [list $xmin $xmax]
        lappend routes [list $net $class $index $list $xmin $xmax]
    }
}

# Ports on metal3 at y_port, and clk above them on its way in from the left
set yn 0
set y_port 0.3
set y_clk 1.1
set stack_y [dict create dl_out $y_port clk $y_clk]

# Pfet bottom of each strip, above the tracks that cross it
# Single gate contacts need 1.45 um to the pfets, and split gates 2.8 um, so that the
# contacts of neighbouring gates in all four rows stay apart.
foreach {strip xs} $extent {
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    set yp 1.45
    foreach route $routes {
        if {[overlaps $xa $xb {*}[lrange $route 4 5]]} {
            set yp [expr {max($yp, [track_y [lindex $route 2]] + 0.35)}]
        }
    }
    foreach gate [lsearch -all -inline -index 6 $gates $strip] {
        if {[lindex $gate 1] ne [lindex $gate 2]} {
            set yp [expr {max($yp, 2.8)}]
            foreach route [lsearch -all -inline -index 1 $routes low] {
                if {[overlaps $xa $xb {*}[lrange $route 4 5]]} {
                    set yp [expr {max($yp, [track_y [lindex $route 2]] + 1.5)}]
                }
            }
        }
    }
    dict for {net xs} $stacks {
        set ys [dict get $stack_y $net]
        if {$xs >= $xa - 0.8 && $xs <= $xb} {set yp [expr {max($yp, $ys + 0.35)}]}
    }
    dict set yp_of $strip $yp
    dict set span_of $strip [list $xa $xb]
}
foreach item [concat $columns $gates] {
    dict set strip_at [lindex $item 0] [lindex $item end]
}
dict set strip_at -0.7 0
proc yp_at {x} {
    return [dict get $::yp_of [dict get $::strip_at $x]]
}

# Devices
set wn_max 0
set y_pfet_top 0
foreach gate $gates {
    lassign $gate xg nmos_gate pmos_gate wn wp l strip
    set yp [yp_at $xg]
    device nfet_01v8 $xg [expr {$yn - $wn / 2.0}] w $wn l $l nf 1 guard 0 topc 0 botc 0
    device pfet_01v8 $xg [expr {$yp + $wp / 2.0}] w $wp l $l nf 1 guard 0 topc 0 botc 0
    set wn_max [expr {max($wn_max, $wn)}]
    set y_pfet_top [expr {max($y_pfet_top, $yp + $wp)}]
}

# Gate lines and contacts
# Neighbouring contacts alternate between two rows, because their nitride cuts
# would otherwise sit closer than 0.27 um.
set index 0
foreach gate $gates {
    lassign $gate xg nmos_gate pmos_gate wn wp l
    set yp [yp_at $xg]
    set half [expr {$l / 2.0}]
    set row [expr {$index % 2}]
    set yc_n [expr {$yn + 0.4 + 0.65 * $row}]
    set yc_p [expr {$yp - 0.4 - 0.65 * $row}]
    if {$nmos_gate eq $pmos_gate} {
        rect poly [expr {$xg - $half}] $yn [expr {$xg + $half}] $yp
        pcon $xg $yc_n
        dict set contact_at $xg gate $yc_n
    } else {
        rect poly [expr {$xg - $half}] $yn [expr {$xg + $half}] [expr {$yc_n + 0.165}]
        rect poly [expr {$xg - $half}] [expr {$yc_p - 0.165}] [expr {$xg + $half}] $yp
        pcon $xg $yc_n
        pcon $xg $yc_p
        dict set contact_at $xg gate_n $yc_n
        dict set contact_at $xg gate_p $yc_p
    }
    incr index
}

# Via from a metal1 track onto a metal2 link, the link kept at its own width
proc drop {x y} {
    pad metal1 $x $y 0.32 0.26
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

# Contact from a gate's li line onto a track no taller than the track
proc tap {x y} {
    pad locali $x $y 0.17 0.25
    pad metal1 $x $y 0.29 0.26
    pad mcon $x $y 0.17 0.17
}

# Links from nfet to pfet drains
set y_n_via [expr {$yn - 0.16}]
dict for {net list} $points {
    foreach point [lsearch -all -inline -index 0 $list link] {
        set xc [lindex $point 1]
        set y_p_via [expr {[yp_at $xc] + 0.16}]
        via1 $xc $y_n_via
        via1 $xc $y_p_via
        vwire metal2 $xc $y_n_via $y_p_via 0.26
        dict set link_of $net $xc
    }
}

# Tracks and their drops
foreach route $routes {
    lassign $route net class index list xmin xmax
    set y [track_y $index]
    set xs [lmap point $list {lindex $point 1}]
    hwire metal1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] 0.26
    dict set track_of $net [list $xmin $y]
    foreach point $list {
        lassign $point kind xp
        switch $kind {
            gate - gate_n - gate_p {
                vwire locali $xp [dict get $contact_at $xp $kind] $y 0.17
                tap $xp $y
            }
            stub_n {
                via1 $xp $y_n_via
                vwire metal2 $xp $y_n_via $y 0.26
                drop $xp $y
            }
            stub_p {
                set y_p_via [expr {[yp_at $xp] + 0.16}]
                via1 $xp $y_p_via
                vwire metal2 $xp $y_p_via $y 0.26
                drop $xp $y
            }
            default {
                drop $xp $y
            }
        }
    }
}

# Rails with their taps, supply columns straight down or up
set y_vss [expr {$yn - $wn_max - 0.6}]
set y_vdd [expr {$y_pfet_top + 0.6}]
foreach column $columns {
    lassign $column xc nmos_net pmos_net widths
    lassign $widths wn wp
    if {$nmos_net eq "vss"} {
        vwire metal1 $xc $y_vss [expr {$yn - $wn / 2.0}] 0.23
    }
    if {$pmos_net eq "vdd"} {
        vwire metal1 $xc [expr {[yp_at $xc] + $wp / 2.0}] $y_vdd 0.23
    }
}
set x_left -1.7
set x_right [expr {[lindex $columns end 0] + 0.5}]
ptap_rail [expr {$x_left - 0.3}] $x_right $y_vss
ntap_rail [expr {$x_left - 0.3}] $x_right $y_vdd
set y_well [expr {[tcl::mathfunc::min {*}[dict values $yp_of]] - 0.45}]
rect nwell [expr {$x_left - 0.5}] $y_well [expr {$x_right + 0.2}] [expr {$y_vdd + 0.4}]

# MIM load of sd2, above the devices
# The capacitor is long along the row and sits far enough right that its capm keeps 1.34 um
# from every unrelated metal3: the port pads below, the vdd landing above and sd2's landing pad.
set y_mim 4.5
set mim_width 6.6
set mim_length 4.75
set xc [dict get $link_of sd2]
set xm [expr {$xc + $mim_width / 2.0 + 2.4}]
device cap_mim_m3_1 $xm $y_mim w $mim_width l $mim_length
set x_top [expr {$xm - 0.73}]
set x_bottom [expr {$xm + $mim_width / 2.0 + 0.67}]

# Carry sd2's link up to the top plate
vwire metal2 $xc [expr {[yp_at $xc] + 0.16}] $y_mim 0.26
via2 $xc $y_mim
via3 $xc $y_mim
pad metal3 $xc $y_mim 0.49 0.49
hwire metal4 $y_mim $xc $x_top 0.4

# Take the bottom plate's strip up to the vdd rail
vwire metal4 $x_bottom $y_mim $y_vdd 0.4
via1 $x_bottom $y_vdd h
via2 $x_bottom $y_vdd
via3 $x_bottom $y_vdd
pad metal3 $x_bottom $y_vdd 0.49 0.49

# Port pads, drawn to the 0.24 um2 area rule of metal3 and metal4
dict for {net xs} $stacks {
    set yend [dict get $stack_y $net]
    vwire metal2 $xs [lindex [dict get $track_of $net] 1] $yend 0.26
    via2 $xs $yend
    pad metal3 $xs $yend 0.49 0.49
    dict set port_at $net [list $xs $yend]
}
foreach net {trk_req strobe_en dl_in trk trkb strobe} {
    set xc [dict get $link_of $net]
    via2 $xc $y_port
    pad metal3 $xc $y_port 0.49 0.49
    dict set port_at $net [list $xc $y_port]
}
foreach net {vss vdd} y [list $y_vss $y_vdd] {
    stack $x_left $y 4
    pad metal3 $x_left $y 0.49 0.49
    pad metal4 $x_left $y 0.49 0.49
    dict set port_at $net [list $x_left $y]
}
set index 1
foreach net {clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd vss} {
    lassign [dict get $port_at $net] xp y
    pin $net [expr {$net in $rails ? "metal4" : "metal3"}] $xp $y $index
    incr index
}

# Inner net names for the extracted netlist
dict for {net list} $points {
    if {[dict exists $port_at $net]} continue
    if {[dict exists $track_of $net]} {
        tag $net metal1 {*}[dict get $track_of $net]
    } elseif {[dict exists $link_of $net]} {
        tag $net metal2 [dict get $link_of $net] $yn
    }
}

puts "clock_buffer: pfet bottoms [dict values $yp_of]"
finish $outdir
quit -noprompt
