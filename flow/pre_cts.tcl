# Port registers and their clock

# Find the port registers
# Every output leaves straight from a register, so the registers in the fanin of the outputs
# set clock-to-output. Each is taken in the order of its pin along the edge.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set registers {}
foreach port [get_ports -filter "direction == output"] {
    foreach pin [get_fanin -to $port -startpoints_only -flat] {
        if {[get_property $pin is_register_clock]} {
            set pin_box [[sta::sta_to_db_port $port] getBBox]
            lappend registers [list [$pin_box xMin] $pin]
        }
    }
}
set registers [lsort -unique -index 1 $registers]
set registers [lsort -integer -index 0 $registers]
if {![llength $registers]} {
    error "pre_cts.tcl: no port registers found"
}
puts "pre_cts: [llength $registers] port registers"
set register_names {}
foreach member $registers {
    lappend register_names [[[sta::sta_to_db_pin [lindex $member 1]] getInst] getName]
}


# Stack them by their pins
# Global placement spreads them over the lower half of the die, which lengthens the clock nets
# that they share. Each group of registers is stacked in two columns at its pins, and the
# detailed placer moves the cells that they land on.
set groups 4
set rows 8
set core [$block getCoreArea]
set row_height [[[lindex [$block getRows] 0] getSite] getHeight]
set column_width [expr {round(9.2 * $dbu)}]
set per_group [expr {([llength $registers] + $groups - 1) / $groups}]
set clock_box [[sta::sta_to_db_port [get_ports clk]] getBBox]
set clock_x [expr {([$clock_box xMin] + [$clock_box xMax]) / 2}]
set buffer_y [expr {[$core yMin] + $rows * $row_height}]
for {set group 0} {$group < $groups} {incr group} {
    set members [lrange $registers [expr {$group * $per_group}] [expr {($group + 1) * $per_group - 1}]]
    set left [lindex $members 0 0]
    set right [lindex $members end 0]
    set x0 [expr {($left + $right) / 2 - $column_width}]
    set clock_pins {}
    set index 0
    foreach member $members {
        set pin [lindex $member 1]
        set inst [[sta::sta_to_db_pin $pin] getInst]
        set x [expr {$x0 + ($index / $rows) * $column_width}]
        set y [expr {[$core yMin] + ($index % $rows) * $row_height}]
        $inst setLocation $x $y
        $inst setPlacementStatus PLACED
        lappend clock_pins $pin
        incr index
    }

    # Give the group its own buffer by the clock pin
    # The clock pin's driver is weak, so its net is kept short and the buffers drive the wire.
    set buffer_x [expr {$clock_x + ($group - $groups / 2) * round(6 * $dbu)}]
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_8 -net clk -load_pins $clock_pins \
        -location [list [expr {$buffer_x / double($dbu)}] [expr {$buffer_y / double($dbu)}]] \
        -buffer_name port_clock_buffer_$group -net_name port_clock_$group
}
detailed_placement

# Hide the buffers from the tree builder
# TritonCTS skips a clock net that already holds a clock buffer, so the buffers' inputs are
# left open until the tree of the other registers is built, and post_cts.tcl joins them to clk.
foreach buffer [get_cells port_clock_buffer_*] {
    set buffer [sta::sta_to_db_inst $buffer]
    [$buffer findITerm A] disconnect
    [[$buffer findITerm X] getNet] setSigType CLOCK
}

# Give each port register twice the drive
# A dfxtp_1 took 1.0 ns from clock to its pin through 20 fF of routed wire at the slow corner,
# and the resizer sees that wire only once it is routed.
foreach name $register_names {
    if {[[[$block findInst $name] getMaster] getName] eq "sky130_fd_sc_hd__dfxtp_1"} {
        replace_cell $name sky130_fd_sc_hd__dfxtp_2
    }
}
detailed_placement
