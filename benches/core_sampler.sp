Core sampler tracking bandwidth through the drawn clock paths

.include ../spice/cdac.spice
.include ../spice/comparator.spice

* Bench timing
* Cycle k starts at the rising clk edge tstart + k*tper, and channel 2's frame at k = 1.
* Channel 2 requests track in cycles 9 and 0 of its frame, channel 1 five cycles later,
* so channel 2 tracks from the edges of k = 1, 11, 21 ... and channel 1 from k = 6, 16, 26 ...
* Each level is held for two windows: the first settles the top plates to it, and the input
* steps 5.8 ns into the second, 1.5 ns after the slowest clock path (ss_cold) has opened
* the switch. Levels change by slow ramps in hold.
.param tper = 6.25n
.param frame = {10*tper}
.param tstart = 1n
.param rdrv = 300

* Supplies and references, 10 ohm reference buffer outputs
VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Clock through its source resistance
VCLK clksrc 0 pulse(0 {vdd} {tstart} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
RCLK clksrc clk 100

* Controller outputs, t_logic after a rising edge
VREQ2 req2src 0 pulse(0 {vdd} {tstart + t_logic} {t_edge} {t_edge} {2*tper - t_edge} {frame})
RREQ2 req2src ch2_trk_req {rdrv}
VREQ1 req1src 0 pulse(0 {vdd} {tstart + 5*tper + t_logic} {t_edge} {t_edge} {2*tper - t_edge} {frame})
RREQ1 req1src ch1_trk_req {rdrv}

* Strobes idle
VSEN sensrc 0 0
RSEN1 sensrc ch1_strobe_en {rdrv}
RSEN2 sensrc ch2_strobe_en {rdrv}

* Delay codes at 64 on both channels, segments t0 to t3 on
VCODE1 codeon 0 {vdd}
VCODE0 codeoff 0 0
RT10 codeon ch1_t0 {rdrv}
RT11 codeon ch1_t1 {rdrv}
RT12 codeon ch1_t2 {rdrv}
RT13 codeon ch1_t3 {rdrv}
RT14 codeoff ch1_t4 {rdrv}
RT15 codeoff ch1_t5 {rdrv}
RT16 codeoff ch1_t6 {rdrv}
RB10 codeoff ch1_b0 {rdrv}
RB11 codeoff ch1_b1 {rdrv}
RB12 codeoff ch1_b2 {rdrv}
RB13 codeoff ch1_b3 {rdrv}
RT20 codeon ch2_t0 {rdrv}
RT21 codeon ch2_t1 {rdrv}
RT22 codeon ch2_t2 {rdrv}
RT23 codeon ch2_t3 {rdrv}
RT24 codeoff ch2_t4 {rdrv}
RT25 codeoff ch2_t5 {rdrv}
RT26 codeoff ch2_t6 {rdrv}
RB20 codeoff ch2_b0 {rdrv}
RB21 codeoff ch2_b1 {rdrv}
RB22 codeoff ch2_b2 {rdrv}
RB23 codeoff ch2_b3 {rdrv}

* Inputs, 20 mV steps at 0.5, 0.9 and 1.3 V, 50 ohm per side
VIN2P in2p_src 0 pwl(0 0.49 75.55n 0.49 75.6n 0.51 89.75n 0.51 114.75n 0.89 200.55n 0.89 200.6n 0.91 214.75n 0.91 239.75n 1.29 325.55n 1.29 325.6n 1.31)
VIN2N in2n_src 0 pwl(0 1.31 75.55n 1.31 75.6n 1.29 89.75n 1.29 114.75n 0.91 200.55n 0.91 200.6n 0.89 214.75n 0.89 239.75n 0.51 325.55n 0.51 325.6n 0.49)
VIN1P in1p_src 0 pwl(0 0.49 106.8n 0.49 106.85n 0.51 121n 0.51 146n 0.89 231.8n 0.89 231.85n 0.91 246n 0.91 271n 1.29 356.8n 1.29 356.85n 1.31)
VIN1N in1n_src 0 pwl(0 1.31 106.8n 1.31 106.85n 1.29 121n 1.29 146n 0.91 231.8n 0.91 231.85n 0.89 246n 0.89 271n 0.51 356.8n 0.51 356.85n 0.49)
RS1P in1p_src ch1_inp 50
RS1N in1n_src ch1_inn 50
RS2P in2p_src ch2_inp 50
RS2N in2n_src ch2_inn 50

XCORE clk
+ ch1_trk_req ch1_strobe_en ch1_strobe ch1_t0 ch1_t1 ch1_t2 ch1_t3 ch1_t4 ch1_t5 ch1_t6
+ ch1_b0 ch1_b1 ch1_b2 ch1_b3 ch1_inp ch1_inn ch1_topp ch1_topn
+ ch2_trk_req ch2_strobe_en ch2_strobe ch2_t0 ch2_t1 ch2_t2 ch2_t3 ch2_t4 ch2_t5 ch2_t6
+ ch2_b0 ch2_b1 ch2_b2 ch2_b3 ch2_inp ch2_inn ch2_topp ch2_topn
+ vdd 0 clock_core

* Each channel's DAC in its tracking state, controls low through the controller's output resistance
VCTL ctl_src 0 0
RCTL1 ctl_src ctl1 500
RCTL2 ctl_src ctl2 500
XDAC1 ch1_topp ch1_topn ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 vrefp vrefn vdd 0 cdac
XDAC2 ch2_topp ch2_topn ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 ctl2 vrefp vrefn vdd 0 cdac

* Each channel's comparator on its top plates, strobed by its own buffer
XCMP1 ch1_topp ch1_topn ch1_strobe cmp1p cmp1n vdd 0 comparator
XCMP2 ch2_topp ch2_topn ch2_strobe cmp2p cmp2n vdd 0 comparator
CL1P cmp1p 0 12f
CL1N cmp1n 0 12f
CL2P cmp2p 0 12f
CL2N cmp2n 0 12f

.options klu
.save v(ch1_topp) v(ch1_topn) v(ch2_topp) v(ch2_topn) v(in1p_src) v(in1n_src) v(in2p_src) v(in2n_src)
+ v(xcore.ch1_trk) v(xcore.ch2_trk)
.tran 100p 366n

.control
run
set wr_singlescale
set wr_vecnames

* Track phases, low until 6 ns
* The retiming flops power up in either state and are cleared by the first rising
* clk edge, so a track phase can start high and falls well before the first window.
let trk1 = v(xcore.ch1_trk) * (time gt 6e-9)
let trk2 = v(xcore.ch2_trk) * (time gt 6e-9)
wrdata ch1.dat v(ch1_topp) v(ch1_topn) v(in1p_src) v(in1n_src) trk1
wrdata ch2.dat v(ch2_topp) v(ch2_topn) v(in2p_src) v(in2n_src) trk2
.endc
.end
