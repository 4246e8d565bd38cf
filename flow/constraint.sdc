# invar-twin controller constraints

# Corner values in ns
# t_sd is the comparator testbench's strobe delay on the extracted clock buffer, the later of
# the cold and hot corner.
set period 6.25
array set strobe_delay {slow 1.470 fast 0.674}

if {![info exists ::env(FLOW_CORNER)] || ![info exists strobe_delay($::env(FLOW_CORNER))]} {
    error "constraint.sdc: set FLOW_CORNER to slow or fast"
}
set corner $::env(FLOW_CORNER)

# Clock-to-output budget and output load
# flow/run.sh reads t_logic from the locked corners, ss_cold for the slow Liberty and ff_cold
# for the fast one, and the route estimate from the testbenches' port model.
foreach setting {LOGIC_DELAY_SLOW_NS LOGIC_DELAY_FAST_NS PORT_ROUTE_LOAD_PF} {
    if {![info exists ::env($setting)] || ![string is double -strict $::env($setting)]} {
        error "constraint.sdc: $setting is not set to a number"
    }
}
array set logic_delay [list slow $::env(LOGIC_DELAY_SLOW_NS) fast $::env(LOGIC_DELAY_FAST_NS)]

# Decision budget
# flow/run.sh reads it from the comparator_decision_budget row of the sign-off configuration.
if {![info exists ::env(DECISION_BUDGET_NS)] || ![string is double -strict $::env(DECISION_BUDGET_NS)]} {
    error "constraint.sdc: DECISION_BUDGET_NS is not set to a number"
}
set decision_budget $::env(DECISION_BUDGET_NS)

# The period is written out because the flow's synthesis reads it from this line.
create_clock -name clk -period 6.25 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $::env(PORT_ROUTE_LOAD_PF) [all_outputs]

# Comparator decisions
# A decision can only change after the strobe that follows the falling edge. comp leaves the
# comparator's output inverter (3 um pfet, 1.5 um nfet), driven here by the slightly weaker
# inv_2. The budget is timed at comp into 50 fF, which already holds the inverter's own delay,
# and OpenSTA adds the driving cell's delay into the routed load to the input delay. The
# input delay is therefore taken at the inverter's input: the inv_2's delay into 50 fF from
# the kit's Liberty (rise and fall at comp) is taken off.
array set driver_rise {slow 0.352 fast 0.124}
array set driver_fall {slow 0.121 fast 0.057}
set comparator_ports [get_ports {comp_ch1 comp_ch2}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparator_ports
set decision_late [expr {$period / 2 + $strobe_delay($corner) + $decision_budget}]
set_input_delay -clock clk -max -rise [expr {$decision_late - $driver_rise($corner)}] $comparator_ports
set_input_delay -clock clk -max -fall [expr {$decision_late - $driver_fall($corner)}] $comparator_ports
set_input_delay -clock clk -min [expr {$period / 2}] $comparator_ports

# Reset and calibration enable
# Both come from registers on clk outside the converter, with half a period for their wiring.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {rst_n cal_en}]
set_input_delay -clock clk -min 0 [get_ports {rst_n cal_en}]

# Outputs into the DAC drivers, the clock buffers and the delay lines
# The lower bound is the clock edge at the port, not t_sd. Strobe enable now passes a latch
# that is transparent only between strobes, so an early change cannot cut a strobe short, and
# t_sd exceeds t_logic at tt and at the fast corners, which would leave no valid delay.
set_output_delay -clock clk -max [expr {$period - $logic_delay($corner)}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
