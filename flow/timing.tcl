# Routed controller timing at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design invar_twin_ctrl
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Keep the reports
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators

# Worst slack
# An empty timing graph gives a huge slack, which must not pass for a figure.
foreach side {max min} name {setup hold} {
    set slack [sta::worst_slack -$side]
    if {abs($slack) > 1e3} { error "no $name path at the $corner corner" }
    set worst($name) $slack
}

# Clock-to-output range
# The latest output is t_logic less the worst setup slack to the ports, and the earliest
# is the hold slack against -min 0.
foreach side {max min} {
    set slacks {}
    foreach path_end [find_timing_paths -to [all_outputs] -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
        lappend slacks [get_property $path_end slack]
    }
    if {![llength $slacks]} { error "no output path at the $corner corner" }
    set output($side) [tcl::mathfunc::min {*}$slacks]
}
puts [format "flow: clock to output at the %s corner %.3f to %.3f ns, within 0 to %.3f ns" \
    $corner $output(min) [expr {$logic_delay($corner) - $output(max)}] $logic_delay($corner)]

puts [format "setup_slack_%s_ns = %.3f" $corner $worst(setup)]
puts [format "hold_slack_%s_ns = %.3f" $corner $worst(hold)]
