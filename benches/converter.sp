* Whole converter, DC staircase on both channels

.include ../spice/channel.spice
.include ../spice/converter.spice

* supply through its source resistance
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 0.5

* References from an off-chip source, 100 nF at the package and a 2 nH bond wire to each pad
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRPS vrefp_src vrefp_board 1
RRNS vrefn_src vrefn_board 1
CRPB vrefp_board 0 100n
CRNB vrefn_board 0 100n
LRP vrefp_board vrefp_wire 2n
LRN vrefn_board vrefn_wire 2n
RRP vrefp_wire vrefp 0.5
RRN vrefn_wire vrefn 0.5

* 160 MHz clock, 100 ohm driver
.param tclk=6.25n tstop=397.5n
.csparam vref_high = {vrefp}
.csparam vref_low = {vrefn}
VCLK clk_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {tclk/2-t_edge} {tclk})
RCLK clk_src clk 100

* staircase input, 50 ohm a side, 1 ns edges
* Each channel takes three levels of its own across codes 16 to 241, and both take 66 and 189,
* the levels decided right after the 64 LSB step. The level changes midway between consecutive
* samples, which alternate between channel 2 and channel 1 every 31.25 ns from 50 ns.
* levels at (c - 127.5) x 6.25 mV: 16 31 66 66 116 141 189 189 226 241
VCM incm 0 {vcm}
VINP vinp_src incm pwl(0n -0.3484375 65.625n -0.3484375 66.625n -0.3015625 96.875n -0.3015625 97.875n -0.1921875
+ 128.125n -0.1921875 129.125n -0.1921875 159.375n -0.1921875 160.375n -0.0359375
+ 190.625n -0.0359375 191.625n 0.0421875 221.875n 0.0421875 222.875n 0.1921875 253.125n 0.1921875
+ 254.125n 0.1921875 284.375n 0.1921875 285.375n 0.3078125 315.625n 0.3078125 316.625n 0.3546875)
VINN vinn_src incm pwl(0n 0.3484375 65.625n 0.3484375 66.625n 0.3015625 96.875n 0.3015625 97.875n 0.1921875
+ 128.125n 0.1921875 129.125n 0.1921875 159.375n 0.1921875 160.375n 0.0359375 190.625n 0.0359375
+ 191.625n -0.0421875 221.875n -0.0421875 222.875n -0.1921875 253.125n -0.1921875
+ 254.125n -0.1921875 284.375n -0.1921875 285.375n -0.3078125 315.625n -0.3078125 316.625n -0.3546875)
RSP vinp_src vinp 50
RSN vinn_src vinn 50

* reset for four cycles, calibration frozen
VRST rst_src 0 pwl(0 0 {4*tclk+1n} 0 {4*tclk+1.1n} {vdd})
VCAL cal_src 0 0

XCONV vinp vinn clk trk_req1 strobe_en1 up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 up1_6
+ dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn1_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 b1_0 b1_1 b1_2 b1_3 comp1
+ trk_req2 strobe_en2 up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 up2_6 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5 dn2_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 b2_0 b2_1 b2_2 b2_3 comp2 vrefp vrefn vdd 0 converter

* controller input pins, dfxtp_1 D pin
CIC1 comp1 0 2f
CIC2 comp2 0 2f

* controller inputs
ACKIN [clk rst_src cal_src comp1 comp2] [dclk drst dcal dcomp1_pin dcomp2_pin] in_bridge
.model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Decision capture
* The controller's constraints guarantee only decisions that reach comp within the decision
* budget of the strobe (the comparator_decision_budget row), so each decision is taken at
* exactly that time, and a later one leaves the previous decision in its place.
.param decision_budget = 1.0n
ASTB [xconv.xch1.strobe xconv.xch2.strobe] [dstrobe1 dstrobe2] in_bridge
ABUD1 dstrobe1 dcapture1 budget_delay
ABUD2 dstrobe2 dcapture2 budget_delay
.model budget_delay d_buffer(rise_delay={decision_budget} fall_delay=1p)
ACAP1 dcomp1_pin dcapture1 NULL NULL dcomp1 NULL capture
ACAP2 dcomp2_pin dcapture2 NULL NULL dcomp2 NULL capture
.model capture d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)

* controller, outputs delayed by t_logic
* d_cosim takes each vector's highest bit first
ACTRL [dcomp2 dcomp1 dcal drst dclk]
+ [dl6 dl5 dl4 dl3 dl2 dl1 dl0 dqvalid dqch dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 db2_3 db2_2 db2_1 db2_0
+ dt2_6 dt2_5 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0 db1_3 db1_2 db1_1 db1_0 dt1_6 dt1_5 dt1_4 dt1_3 dt1_2
+ dt1_1 dt1_0 dd2_6 dd2_5 dd2_4 dd2_3 dd2_2 dd2_1 dd2_0 du2_6 du2_5 du2_4 du2_3 du2_2 du2_1 du2_0
+ dd1_6 dd1_5 dd1_4 dd1_3 dd1_2 dd1_1 dd1_0 du1_6 du1_5 du1_4 du1_3 du1_2 du1_1 du1_0 dse2 dse1 dtrk2
+ dtrk1] controller
.model controller d_cosim(simulation="$ROOT/build/rtl/invar_twin_cosim.so" delay={t_logic})

* controller outputs into the blocks' own input stages, t_edge edges
AOUT [dtrk1 dtrk2 dse1 dse2
+ du1_0 du1_1 du1_2 du1_3 du1_4 du1_5 du1_6 dd1_0 dd1_1 dd1_2 dd1_3 dd1_4 dd1_5 dd1_6
+ du2_0 du2_1 du2_2 du2_3 du2_4 du2_5 du2_6 dd2_0 dd2_1 dd2_2 dd2_3 dd2_4 dd2_5 dd2_6
+ dt1_0 dt1_1 dt1_2 dt1_3 dt1_4 dt1_5 dt1_6 db1_0 db1_1 db1_2 db1_3
+ dt2_0 dt2_1 dt2_2 dt2_3 dt2_4 dt2_5 dt2_6 db2_0 db2_1 db2_2 db2_3]
+ [trk_req1 trk_req2 strobe_en1 strobe_en2
+ up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 up1_6 dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn1_6
+ up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 up2_6 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5 dn2_6
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 b1_0 b1_1 b1_2 b1_3
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 b2_0 b2_1 b2_2 b2_3] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge})

* output word, read back for the staircase check
AWORD [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dqch dqvalid] [q0 q1 q2 q3 q4 q5 q6 q7 qch qvalid] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
RQ0 q0 0 1meg
RQ1 q1 0 1meg
RQ2 q2 0 1meg
RQ3 q3 0 1meg
RQ4 q4 0 1meg
RQ5 q5 0 1meg
RQ6 q6 0 1meg
RQ7 q7 0 1meg
RQCH qch 0 1meg
RQV qvalid 0 1meg

.save v(vinp_src) v(vinn_src) v(clk) v(xconv.xch1.trk) v(xconv.xch2.trk) v(xconv.xch1.strobe) v(xconv.xch2.strobe)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(qch) v(qvalid) v(vdd_src) v(vrefp_src) v(vrefn_src)
+ i(VDD) i(VRP) i(VRN) v(xconv.xch1.xdac.vrp) v(xconv.xch1.xdac.vrn)
* KLU, a 200 ps largest step and trapezoidal integration, so the run fits its CPU budget
.options klu method=trap
.tran 200p {tstop}

.control
run

* power over 5 whole frames from 50 ns, and the mean vrefp current
let psupply = -1000 * (v(vdd_src) * i(VDD) + v(vrefp_src) * i(VRP) + v(vrefn_src) * i(VRN))
let irefp = -1e6 * i(VRP)
meas tran power_mw avg psupply from=50n to=362.5n
meas tran iref_ua avg irefp from=50n to=362.5n

* lowest filtered references seen by the arrays, less their source levels
meas tran vrp_low min v(xconv.xch1.xdac.vrp) from=50n to=362.5n
meas tran vrn_high max v(xconv.xch1.xdac.vrn) from=50n to=362.5n
let vrefp_droop_mv = (vref_high - vrp_low) * 1000
let vrefn_rise_mv = (vrn_high - vref_low) * 1000
echo "vrefp_droop_mv = $&vrefp_droop_mv"
echo "vrefn_rise_mv = $&vrefn_rise_mv"

* waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(vinp_src) v(vinn_src) v(clk) v(xconv.xch1.trk) v(xconv.xch2.trk) v(xconv.xch1.strobe) v(xconv.xch2.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(qch) v(qvalid)
.endc
.end
