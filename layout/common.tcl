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
    pad metal2 $x $y 0.41 0.41
    pad metal3 $x $y 0.41 0.41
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

# Substrate tap strip on metal1, from x1 to x2 at height y
proc ptap_rail {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        pad psc $x $y 0.17 0.17
        pad mcon $x $y 0.17 0.17
    }
}

# Port label on a metal, in schematic order
proc pin {name layer x y index} {
    pad $layer $x $y 0.3 0.3
    label $name c $layer
    port make $index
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
