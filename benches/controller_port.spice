* Controller output port

* Route estimate
* Every controller output carries this wire beyond the gates that it drives. The flow's
* constraints load each output with the same figure.
.param port_route_load = 10f

* Port register output stage
* The flow's weakest port register is a dfxtp_2, whose output stage is buf_2's, device for device
* (two 1.0 um hvt pfets, two 0.65 um nfets). The buf_2 stands in for the whole register, since a
* sweep with eleven registers took twice the CPU time and moved no step beyond the solver scatter.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt controller_port d q vdd vss
XOUT d vss vss vdd vdd q sky130_fd_sc_hd__buf_2
CROUTE q vss {port_route_load}
.ends controller_port
