* Comparator decision time at 1 mV and 0.01 mV

.param period = 6.25n
.param t_start = 1n
.param rdrv = 300

VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Clock and strobe enable
* clk starts high so that the enable latch is transparent at the operating point, and strobe_en
* rises t_logic after the second rising edge, so the first strobe comes at the next falling edge
VCLK clk_src 0 pulse({vdd} 0 {t_start+period/2} {t_edge} {t_edge} {period/2-t_edge} {period})
RCLK clk_src clk 100
VSEN strobe_en_src 0 pwl(0 0 {t_start+period+t_logic} 0 {t_start+period+t_logic+t_edge} {vdd})
VIDLE idle_src 0 0

* One channel's strobe path, DAC and comparator for each input
* The top plates hold their level through 1 Gohm, as a sampled input in hold. The output latch
* starts in the state of the opposite decision, so outp must rise for a positive input and fall
* for a negative one.
.subckt decision_case clk strobe_en_src idle_src outp outn strobe vrefp vrefn vdd vin=1m
RSEN strobe_en_src strobe_en 300
RREQ idle_src trk_req 300
XCLK clk trk_req strobe_en dl dl trk trkb strobe vdd 0 clock_buffer
* bootstrap switch gates, estimated
CTRK trk 0 8f
CTRKB trkb 0 35f
VTP tp_src 0 {vcm+vin/2}
VTN tn_src 0 {vcm-vin/2}
RTP tp_src topp 1G
RTN tn_src topn 1G
RIDLE idle_src idle 300
XDAC topp topn idle idle idle idle idle idle idle idle idle idle idle idle idle idle vrefp vrefn vdd 0 cdac
XCMP topp topn strobe outp outn vdd 0 comparator
* controller pin and its wire, estimated
CLP outp 0 50f
CLN outn 0 50f
.ends decision_case

XMILLI clk strobe_en_src idle_src outp_milli outn_milli strobe_milli vrefp vrefn vdd decision_case vin=1m
XMICRO clk strobe_en_src idle_src outp_micro outn_micro strobe_micro vrefp vrefn vdd decision_case vin=0.01m
XMILLIN clk strobe_en_src idle_src outp_millin outn_millin strobe_millin vrefp vrefn vdd decision_case vin=-1m
XMICRON clk strobe_en_src idle_src outp_micron outn_micron strobe_micron vrefp vrefn vdd decision_case vin=-0.01m

* Output latches in the opposite state
* set on the NAND latch inside the comparator, because the output buffers do not feed back
.ic v(xmilli.xcmp.q_p)=0 v(xmilli.xcmp.q_n)={vdd} v(xmicro.xcmp.q_p)=0 v(xmicro.xcmp.q_n)={vdd}
.ic v(xmillin.xcmp.q_p)={vdd} v(xmillin.xcmp.q_n)=0 v(xmicron.xcmp.q_p)={vdd} v(xmicron.xcmp.q_n)=0

.csparam period = {period}
.csparam t_start = {t_start}
.csparam supply = {vdd}

* Tolerances
* The 0.01 mV case is resolved by the latch alone, so voltages are held to 0.1 uV.
.options klu reltol=1e-4 vntol=1e-7
.save v(clk) v(strobe_milli) v(strobe_micro) v(strobe_millin) v(strobe_micron) v(outp_milli)
+ v(outp_micro) v(outp_millin) v(outp_micron)

.control
let half = supply/2
let from_strobe = t_start + 1.25*period
let t_stop = t_start + 2.25*period
tran 20p $&t_stop

* Strobe delay and the decisions on both edges of outp
* a failed measure keeps the value set here, and the calibration testbench refuses it
let t_sd = -1
let milli_rise = -1
let micro_rise = -1
let milli_fall = -1
let micro_fall = -1
meas tran t_sd trig v(clk) val=$&half fall=1 td=$&from_strobe targ v(strobe_milli) val=$&half rise=1 td=$&from_strobe
meas tran milli_rise trig v(strobe_milli) val=$&half rise=1 td=$&from_strobe targ v(outp_milli) val=$&half rise=1 td=$&from_strobe
meas tran micro_rise trig v(strobe_micro) val=$&half rise=1 td=$&from_strobe targ v(outp_micro) val=$&half rise=1 td=$&from_strobe
meas tran milli_fall trig v(strobe_millin) val=$&half rise=1 td=$&from_strobe targ v(outp_millin) val=$&half fall=1 td=$&from_strobe
meas tran micro_fall trig v(strobe_micron) val=$&half rise=1 td=$&from_strobe targ v(outp_micron) val=$&half fall=1 td=$&from_strobe

* Worse edge of each input, or -1 if either edge was not measured
let t_milli = milli_rise
if milli_fall > milli_rise
  let t_milli = milli_fall
end
if milli_rise <= 0 | milli_fall <= 0
  let t_milli = -1
end
let t_micro = micro_rise
if micro_fall > micro_rise
  let t_micro = micro_fall
end
if micro_rise <= 0 | micro_fall <= 0
  let t_micro = -1
end

echo "t_sd_s = $&t_sd"
echo "decision_1mv_rise_s = $&milli_rise"
echo "decision_1mv_fall_s = $&milli_fall"
echo "decision_10uv_rise_s = $&micro_rise"
echo "decision_10uv_fall_s = $&micro_fall"
echo "decision_1mv_s = $&t_milli"
echo "decision_10uv_s = $&t_micro"
.endc

.end
