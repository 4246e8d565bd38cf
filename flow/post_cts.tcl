# Timing repair on the built tree

# Move the tree's root to the clock pin
# The clock pin's driver is weak, so every buffer on its net sits beside it.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set clock_net [$block findNet clk]
set clock_box [[sta::sta_to_db_port [get_ports clk]] getBBox]
set root_x [expr {([$clock_box xMin] + [$clock_box xMax]) / 2 + round(12 * $dbu)}]
set root_y [expr {[[$block getCoreArea] yMin] + 9 * [[[lindex [$block getRows] 0] getSite] getHeight]}]
foreach iterm [$clock_net getITerms] {
    if {[$iterm isInputSignal]} {
        [$iterm getInst] setLocation $root_x $root_y
    }
}

# Join the port register buffers to clk
foreach buffer [get_cells port_clock_buffer_*] {
    [[sta::sta_to_db_inst $buffer] findITerm A] connect $clock_net
}
detailed_placement

# Read the constraints again
# create_clock leaves the clock ideal, so it is propagated again.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
