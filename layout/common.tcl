# Layout helpers for the clock core

# Work in internal units of 5 nm
snap internal
set ::devices [dict create]

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Centred box of a given width and height
proc pad {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Vias with the metal enclosure that Magic's rules ask for
proc mcon {x y} {
    pad locali $x $y 0.25 0.25
    pad metal1 $x $y 0.29 0.29
    pad mcon $x $y 0.17 0.17
}

# Orientation v stretches the metal enclosure along y, h along x
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        pad metal1 $x $y 0.26 0.32
        pad metal2 $x $y 0.26 0.32
    } else {
        pad metal1 $x $y 0.32 0.26
        pad metal2 $x $y 0.32 0.26
    }
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.32 0.41
    pad metal3 $x $y 0.37 0.37
    pad via2 $x $y 0.32 0.32
}

proc via3 {x y} {
    pad metal3 $x $y 0.38 0.38
    pad metal4 $x $y 0.38 0.38
    pad via3 $x $y 0.32 0.32
}

# Via stack from metal1 up to a given metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

# Place a kit device, centred on x y
# Each distinct parameter set is generated once and reused.
proc device {name x y args} {
    set key [list $name {*}$args]
    if {![dict exists $::devices $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
        dict set ::devices $key $cell
        load $::top
    }
    getcell [dict get $::devices $key] child 0 0 parent [um $x] [um $y]
}

# Terminal places of a single-finger MOS centred on x y
# Contact columns sit l/2 + 0.145 from the gate, poly contacts
# 0.275 (nfet) or 0.32 (pfet) beyond the channel edge.
proc sd_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

proc gate_y {y w type side} {
    set reach [expr {$type eq "pfet" ? 0.32 : 0.275}]
    return [expr {$y + $side * ($w / 2.0 + $reach)}]
}

# Half sizes of a single-finger device's guard ring, to the ring's centre line
proc ring_half {w l type} {
    set reach [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set hx [expr {($l + 0.58 + 0.85) / 2.0}]
    set hy [expr {($w + 2 * ($reach + 0.165) + 0.69) / 2.0}]
    return [list $hx $hy]
}

# Tap strip on metal1, from x1 to x2 at height y
proc tap_rail {x1 x2 y diff contact} {
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        pad $contact $x $y 0.17 0.17
        pad mcon $x $y 0.17 0.17
    }
}

proc ptap_rail {x1 x2 y} {
    tap_rail $x1 $x2 $y psd psc
}

proc ntap_rail {x1 x2 y} {
    tap_rail $x1 $x2 $y nsd nsc
}

# Poly contact on a gate line, li running along y
proc pcon {x y} {
    pad poly $x $y 0.27 0.33
    pad polycont $x $y 0.17 0.17
    pad locali $x $y 0.17 0.35
}

# Port label on a metal, in schematic order
proc pin {name layer x y index} {
    pad $layer $x $y 0.3 0.3
    label $name c $layer
    port make $index
}

# Net name on drawn metal, not a port
proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Check a finished cell with Magic's full rules and write it out
proc finish {outdir} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    set why [drc listall why]
    set here [pwd]
    cd $outdir
    writeall force
    gds write $::top.gds
    set report [open $::top.magic_drc.txt w]
    puts $report "errors $count"
    foreach {rule boxes} $why {
        set places {}
        foreach item [lrange $boxes 0 4] {
            lappend places [lmap value [lrange $item 0 1] {expr {$value / 200.0}}]
        }
        puts $report "$rule: [llength $boxes] at $places"
    }
    close $report
    cd $here
    puts "magic drc $::top: $count"
}

# Row of MOS devices with a routing channel above and below
# Each device is a dict: type (nfet or pfet), w (a finger), l, nf, sd (one net a
# contact column, left to right), gate, body. Contact columns, rings and the
# lower gate strap drop on metal2 to metal3 tracks below the row, and the upper
# gate contacts rise to tracks above it. A net on both sides is joined by a
# metal2 column in a gap between devices. Nets whose spans do not overlap share
# a track. The nets in edge run out to the left of x0, each to its own column
# (x0 - 1.0, x0 - 1.8, ...), and those in right to columns right of the row,
# on the lower side where they have one. A "-" in edge keeps its column free.
# Returns a dict of net places for the caller.
proc mos_row {x0 ybot devices {edge {}} {right {}} {gap 2.2}} {
    set places [dict create]
    set drops {}
    set rises {}
    set gaps {}

    # Place
    set x $x0
    set ytop $ybot
    foreach dev $devices {
        dict with dev {}
        set reach [expr {$type eq "pfet" ? 0.32 : 0.275}]
        if {$nf == 1} {
            set pitch [expr {$l + 0.29}]
        } else {
            set pitch [expr {max($l + 0.29, 0.48)}]
        }
        set half_columns [expr {$nf * $pitch / 2.0}]
        set hx [expr {$half_columns + 0.57}]
        set hy [expr {($w + 2 * $reach + 1.02) / 2.0}]
        set cx [expr {$x + $hx}]
        set cy [expr {$ybot + $hy}]
        device ${type}_01v8 $cx $cy w $w l $l nf $nf guard 1 viagl 100
        set ytop [expr {max($ytop, $cy + $hy)}]

        # Contact columns
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$cx - $half_columns + $k * $pitch}]
            via1 $xc $cy
            lappend drops [list [lindex $sd $k] $xc $cy]
        }

        # Gates: a single finger has both contacts, more alternate from the bottom
        set ygt [expr {$cy + $w / 2.0 + $reach}]
        set ygb [expr {$cy - $w / 2.0 - $reach}]
        set tops {}
        set bottoms {}
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$cx - $half_columns + ($i + 0.5) * $pitch}]
            if {$nf == 1 || $l >= 0.26} {
                lappend tops $xg
                lappend bottoms $xg
            } elseif {$i % 2 == 0} {
                lappend bottoms $xg
            } else {
                lappend tops $xg
            }
        }
        set gate_width [expr {max(0.37, $l - 0.04)}]
        foreach xg $bottoms {
            pad metal1 $xg $ygb $gate_width 0.23
        }
        if {[llength $tops] == 1} {
            via1 [lindex $tops 0] $ygt h
            lappend rises [list $gate [lindex $tops 0] $ygt]
        } else {
            hwire metal1 $ygt [lindex $tops 0] [lindex $tops end] 0.23
            set xm [expr {$cx - $pitch / 2.0}]
            via1 $xm $ygt h
            lappend rises [list $gate $xm $ygt]
        }
        if {$nf > 1} {
            # Lower strap leaves under the ring's right side, which has no metal1
            set xexit [expr {$cx + $hx + 0.45}]
            hwire metal1 $ygb [lindex $bottoms 0] $xexit 0.23
            via1 $xexit $ygb h
            lappend drops [list $gate $xexit $ygb]
        }

        # Ring to its net through the ring's left metal1
        set xr [expr {$cx - $hx}]
        set yr [expr {$ybot + 0.5}]
        via1 $xr $yr
        lappend drops [list $body $xr $yr]

        lappend gaps [expr {$cx + $hx}]
        set x [expr {$cx + $hx + $gap}]
    }

    # Nets on both sides, joined in the first free gap after their first upper contact
    set below_nets [lsort -unique [lmap drop $drops {lindex $drop 0}]]
    set used [dict create]
    set joins [dict create]
    foreach rise $rises {
        lassign $rise net xd
        if {[lsearch $below_nets $net] < 0 || [dict exists $joins $net]} continue
        foreach start $gaps {
            if {$start < $xd} continue
            set count [expr {[dict exists $used $start] ? [dict get $used $start] : 0}]
            if {$count < 2} {
                dict set used $start [expr {$count + 1}]
                dict set joins $net [expr {$start + 0.95 + $count * 0.6}]
                break
            }
        }
        if {![dict exists $joins $net]} {
            error "mos_row: no gap left to join $net"
        }
    }

    # Spans of each net on each side
    set spans [dict create]
    foreach {side list} [list below $drops above $rises] {
        foreach item $list {
            lassign $item net xd
            dict lappend spans $side,$net $xd
        }
    }
    dict for {net xj} $joins {
        dict lappend spans below,$net $xj
        dict lappend spans above,$net $xj
    }
    set xend [expr {$x - $gap}]
    foreach {list start step} [list $edge [expr {$x0 - 1.0}] -0.8 $right [expr {$xend + 1.0}] 0.8] {
        set index 0
        foreach net $list {
            if {$net eq "-"} {
                incr index
                continue
            }
            set side [expr {[dict exists $spans below,$net] ? "below" : "above"}]
            set xcolumn [expr {$start + $index * $step}]
            dict lappend spans $side,$net $xcolumn
            dict set places $net column $xcolumn
            dict set places $net edge $side
            incr index
        }
    }

    # Tracks, packed left edge first
    set tracks [dict create below {} above {}]
    set order {}
    dict for {key xs} $spans {
        lappend order [list $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set track_of [dict create]
    foreach item [lsort -real -index 1 $order] {
        lassign $item key xmin xmax
        set side [lindex [split $key ,] 0]
        set ends [dict get $tracks $side]
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $xmin - 1.0} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $xmax
        } else {
            lset ends $chosen $xmax
        }
        dict set tracks $side $ends
        dict set track_of $key $chosen
    }

    # Draw tracks and their drops
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        set t [dict get $track_of $key]
        if {$side eq "below"} {
            set y [expr {$ybot - 0.9 - $t * 0.7}]
            set list $drops
        } else {
            set y [expr {$ytop + 0.9 + $t * 0.7}]
            set list $rises
        }
        foreach item $list {
            lassign $item name xd yd
            if {$name ne $net} continue
            vwire metal2 $xd $y $yd 0.2
            via2 $xd $y
        }
        set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        hwire metal3 $y $xmin $xmax 0.4
        dict set places $net $side [list $y $xmin $xmax]
    }
    dict for {net xj} $joins {
        set ylow [lindex [dict get $places $net below] 0]
        set yhigh [lindex [dict get $places $net above] 0]
        vwire metal2 $xj $ylow $yhigh 0.2
        via2 $xj $ylow
        via2 $xj $yhigh
    }
    set ylow [expr {$ybot - 0.9 - ([llength [dict get $tracks below]] - 1) * 0.7 - 0.2}]
    set yhigh [expr {$ytop + 0.9 + ([llength [dict get $tracks above]] - 1) * 0.7 + 0.2}]
    set xlow [expr {$x0 - 1.0 - [llength $edge] * 0.8}]
    set xhigh [expr {$xend + 1.0 + [llength $right] * 0.8}]
    dict set places _extent [list $xlow $ylow $xhigh $yhigh]
    return $places
}
