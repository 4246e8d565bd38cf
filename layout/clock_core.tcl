# Drawn sampling-clock core

source layout/common.tcl
set outdir $env(LAYOUT_OUT)
set ::outdir $outdir
addpath $outdir

# Label centre of a drawn cell, in its own um, read from its .mag file
# findlabel needs a window, which batch Magic does not have. Magic writes a cell in 10 nm
# units unless it has a magscale line, which a cell on the coarse grid lacks.
proc label_at {cell name} {
    set file [open $::outdir/$cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            return [list [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]]
        }
    }
    error "no label $name in $cell"
}

proc extent {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# Where the leaves' ports are
foreach name {in out vdd vss t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3} {
    dict set line $name [label_at delay_line $name]
}
foreach name {clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd vss} {
    dict set buffer $name [label_at clock_buffer $name]
}
foreach name {inp inn outp outn trk trkb vdd vss} {
    dict set switch $name [label_at bootstrap_switch $name]
}
lassign [extent delay_line] line_x1 line_y1 line_x2 line_y2
lassign [extent clock_buffer] buffer_x1 buffer_y1 buffer_x2 buffer_y2
lassign [extent bootstrap_switch] switch_x1 switch_y1 switch_x2 switch_y2

# Floorplan of channel 2, right of the axis
# Channel 1 is its mirror image. The buffer's dl_out column sits over the line's
# output, and the switch's trk and trkb straps over the buffer's.
set corridor 6.0
set x_vdd 2.0
set x_vss 3.5
set line_dx $corridor
set line_dy 0.0
lassign [dict get $line out] out_x out_y
lassign [dict get $buffer dl_out] column_x column_y
set buffer_dx [expr {$line_dx + $out_x - $column_x}]
set buffer_dy [expr {$line_dy + $line_y2 + 3.0 - $buffer_y1}]
lassign [dict get $buffer trk] buffer_trk_x
lassign [dict get $switch trk] switch_trk_x
set switch_dx [expr {$buffer_dx + $buffer_trk_x - $switch_trk_x}]
set switch_dy [expr {$buffer_dy + $buffer_y2 + 3.0 - $switch_y1}]

set ::top clock_core
cellname create $::top
load $::top

# Place in core coordinates, side 1 for channel 2 and -1 for channel 1
proc at {places name dx dy side} {
    lassign [dict get $places $name] x y
    return [list [expr {$side * ($x + $dx)}] [expr {$y + $dy}]]
}

foreach side {1 -1} {
    set orient [expr {$side > 0 ? 0 : "h"}]
    foreach {cell dx dy} [list delay_line $line_dx $line_dy clock_buffer $buffer_dx $buffer_dy \
            bootstrap_switch $switch_dx $switch_dy] {
        box values 0 0 0 0
        getcell $cell $orient child 0 0 parent [um [expr {$side * $dx}]] [um $dy]
    }
}

set yfoot -3.0
set ytop [expr {$switch_dy + $switch_y2}]
foreach side {1 -1} {
    # Delay line input from the buffer, down and across under the line
    lassign [at $buffer dl_in $buffer_dx $buffer_dy $side] x1 y1
    lassign [at $line in $line_dx $line_dy $side] x2 y2
    via3 $x1 $y1
    vwire metal4 $x1 $y2 $y1 0.4
    via3 $x1 $y2
    hwire metal3 $y2 $x1 $x2 0.4
    via2 $x2 $y2

    # Delay line output straight up to the buffer
    lassign [at $line out $line_dx $line_dy $side] x1 y1
    lassign [at $buffer dl_out $buffer_dx $buffer_dy $side] x2 y2
    via3 $x1 $y1
    via3 $x2 $y2
    vwire metal4 $x1 $y1 $y2 0.4

    # Track phases up into the switch straps, jogging on metal3 in the gap between the two
    # where the switch's column is not over the buffer's
    set yjog [expr {$buffer_dy + $buffer_y2 + 1.0}]
    foreach net {trk trkb} {
        lassign [at $buffer $net $buffer_dx $buffer_dy $side] x1 y1
        lassign [at $switch $net $switch_dx $switch_dy $side] x2 y2
        via3 $x1 $y1
        if {abs($x2 - $x1) < 0.01} {
            vwire metal4 $x1 $y1 $y2 0.4
        } else {
            vwire metal4 $x1 $y1 $yjog 0.4
            via3 $x1 $yjog
            hwire metal3 $yjog $x1 $x2 0.4
            via3 $x2 $yjog
            vwire metal4 $x2 $yjog $y2 0.4
        }
        set yjog [expr {$yjog + 1.0}]
    }

    # Supplies, a corridor column each, with a stub to each leaf
    foreach {net xcolumn} [list vdd $x_vdd vss $x_vss] {
        set xc [expr {$side * $xcolumn}]
        vwire metal4 $xc [expr {$yfoot + 0.5}] $ytop 0.6
        foreach {places dx dy via} [list $line $line_dx $line_dy 2 $buffer $buffer_dx $buffer_dy 3 \
                $switch $switch_dx $switch_dy 3] {
            lassign [at $places $net $dx $dy $side] x y
            hwire metal3 $y $xc $x 0.4
            via3 $xc $y
            if {$via == 2} {via2 $x $y}
        }
    }
}

# Clock up the axis and out to both buffers alike
lassign [at $buffer clk $buffer_dx $buffer_dy 1] xclk yclk
vwire metal4 0 $yfoot $yclk 0.4
via3 0 $yclk
hwire metal3 $yclk [expr {-$xclk}] $xclk 0.4

# Supplies of the two channels joined under the axis
hwire metal3 [expr {$yfoot + 1.0}] [expr {-$x_vdd}] $x_vdd 0.4
via3 $x_vdd [expr {$yfoot + 1.0}]
via3 [expr {-$x_vdd}] [expr {$yfoot + 1.0}]
hwire metal3 [expr {$yfoot + 2.0}] [expr {-$x_vss}] $x_vss 0.4
via3 $x_vss [expr {$yfoot + 2.0}]
via3 [expr {-$x_vss}] [expr {$yfoot + 2.0}]

# Ports in schematic order: clk, channel 1, channel 2, supplies
set index 1
pin clk metal4 0 $yfoot $index
foreach {channel side} {ch1 -1 ch2 1} {
    foreach name {trk_req strobe_en strobe} {
        lassign [at $buffer $name $buffer_dx $buffer_dy $side] x y
        pin ${channel}_$name metal3 $x $y [incr index]
    }
    foreach name {t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3} {
        lassign [at $line $name $line_dx $line_dy $side] x y
        pin ${channel}_$name metal4 $x $y [incr index]
    }
    foreach name {inp inn outp outn} {
        lassign [at $switch $name $switch_dx $switch_dy $side] x y
        pin ${channel}_$name metal3 $x $y [incr index]
    }
}
pin vdd metal4 $x_vdd $ytop [incr index]
pin vss metal4 $x_vss $ytop [incr index]

finish $outdir
quit -noprompt
