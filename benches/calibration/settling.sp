* Sampler tracking and DAC settling after an MSB move

* Bench timing
* clk rises at 7.25, 13.5, 19.75 and 26 ns. Track is requested t_logic after the rise at
* 7.25 ns, so the retimed track window opens at 13.5 ns, and the inputs step 5 ns into it.
* The settling copies strobe from 10.4 ns plus t_sd, and the strobe at 16.6 ns plus t_sd is
* the first after the move.
.param period = 6.25n
.param t_start = 1n
.param rdrv = 300

VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Clock, controller outputs t_logic after a rising edge
* clk starts high so that the enable latch is transparent at the operating point
VCLK clk_src 0 pulse({vdd} 0 {t_start+period/2} {t_edge} {t_edge} {period/2-t_edge} {period})
RCLK clk_src clk 100
VREQ req_src 0 pwl(0 0 {t_start+period+t_logic} 0 {t_start+period+t_logic+t_edge} {vdd}
+ {t_start+3*period+t_logic} {vdd} {t_start+3*period+t_logic+t_edge} 0)
VSEN strobe_en_src 0 pwl(0 0 {t_start+period+t_logic} 0 {t_start+period+t_logic+t_edge} {vdd})
VSEL select_src 0 pwl(0 0 {t_start+2*period+t_logic} 0 {t_start+2*period+t_logic+t_edge} {vdd})
VIDLE idle_src 0 0

* Sampler copy, tracking into its DAC with the comparator on the top plates
* Each side steps 20 mV the way that its top plate moved at the start of track, so that a slow
* switch is still short of the level when it steps, and the two sides end 20 mV apart at vcm.
VINP inp_src 0 pwl(0 {vcm-0.01} 18.5n {vcm-0.01} 18.55n {vcm+0.01})
VINN inn_src 0 pwl(0 {vcm+0.01} 18.5n {vcm+0.01} 18.55n {vcm-0.01})
RSP inp_src inp 50
RSN inn_src inn 50
RREQS req_src trk_req_s {rdrv}
RSENS idle_src strobe_en_s {rdrv}
XCLKS clk trk_req_s strobe_en_s dls dls trk trkb strobe_s vdd 0 clock_buffer
XSW inp inn topp_s topn_s trk trkb vdd 0 bootstrap_switch
RCTLS idle_src ctl_s 500
XDACS topp_s topn_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s ctl_s
+ vrefp vrefn vdd 0 cdac
XCMPS topp_s topn_s strobe_s outp_s outn_s vdd 0 comparator
* controller pin load, about 16 gate inputs and their wire, 50 fF estimated
CLPS outp_s 0 50f
CLNS outn_s 0 50f

* Settling copies, -399 mV on the top plates moved up by 64 LSB
* The moving copy's MSB moves t_logic after the rise at 13.5 ns. The reference copy's MSB moved
* at 0.5 ns, so it holds the moving copy's final level and has seen the same strobes and the
* same equalizer release, and the difference between them at the strobe is the settling error.
* The top plates keep their level through 1 Gohm in place of the sampling switch.
VSELR select_ref_src 0 pwl(0 0 0.5n 0 {0.5n+t_edge} {vdd})
.subckt settling_case clk strobe_en_src idle_src select_src topp topn strobe vrefp vrefn vdd
RSEN strobe_en_src strobe_en 300
RREQ idle_src trk_req 300
XCLK clk trk_req strobe_en dl dl trk trkb strobe vdd 0 clock_buffer
* bootstrap switch gates, estimated
CTRK trk 0 8f
CTRKB trkb 0 35f
VTP tp_src 0 {vcm-0.1995}
VTN tn_src 0 {vcm+0.1995}
RTP tp_src topp 1G
RTN tn_src topn 1G
RSEL select_src up6 300
RIDLE idle_src idle 300
XDAC topp topn idle idle idle idle idle idle up6 idle idle idle idle idle idle idle vrefp vrefn vdd 0 cdac
XCMP topp topn strobe outp outn vdd 0 comparator
* controller pin load, about 16 gate inputs and their wire, 50 fF estimated
CLP outp 0 50f
CLN outn 0 50f
.ends settling_case

XMOVE clk strobe_en_src idle_src select_src topp topn strobe vrefp vrefn vdd settling_case
XREF clk strobe_en_src idle_src select_ref_src topp_ref topn_ref strobe_ref vrefp vrefn vdd settling_case

* Start as after a conversion
* the retiming flop's latches have two operating points each, so both are set to track off. clk
* starts high here, which makes the slave latch transparent to the master, and the slave alone
* did not hold once the track buffer was resized. The sampler's floating top plates start 20 mV
* outside the input levels.
.ic v(xclks.slaveb)=0 v(xclks.master)=0 v(topp_s)={vcm-0.02} v(topn_s)={vcm+0.02}

.csparam period = {period}
.csparam t_start = {t_start}
.csparam supply = {vdd}
.csparam t_logic = {t_logic}

.options klu
.save v(clk) v(strobe) v(topp) v(topn) v(xmove.xcmp.pre_p) v(xmove.xcmp.pre_n) v(topp_ref) v(topn_ref)
+ v(xref.xcmp.pre_p) v(xref.xcmp.pre_n)
.save v(topp_s) v(topn_s) v(inp_src) v(inn_src) v(trk)
.tran 20p 26n

.control
run

* Tracking steps for the bandwidth script
set wr_singlescale
set wr_vecnames
wrdata sampler.dat v(topp_s) v(topn_s) v(inp_src) v(inn_src) v(trk)

* Strobe delay and the strobe after the move
* a failed measure keeps the value set here
let half = supply/2
let from_move = t_start + 2*period
let t_sd = -1
let strobe_at = -1
meas tran t_sd trig v(clk) val=$&half fall=1 td=$&from_move targ v(strobe) val=$&half rise=1 td=$&from_move
meas tran strobe_at when v(strobe)=$&half rise=1 td=$&from_move

* Top plates and preamplifier outputs of both copies at that strobe
let top = v(topp) - v(topn)
let top_ref = v(topp_ref) - v(topn_ref)
let pre = v(xmove.xcmp.pre_p) - v(xmove.xcmp.pre_n)
let pre_ref = v(xref.xcmp.pre_p) - v(xref.xcmp.pre_n)
let top_before = top[0]
meas tran top_moved find top at=$&strobe_at
meas tran top_reference find top_ref at=$&strobe_at
meas tran pre_moved find pre at=$&strobe_at
meas tran pre_reference find pre_ref at=$&strobe_at

* Settling error referred to the input
* The moving copy's preamplifier output less the reference copy's, over the reference copy's own
* ratio of preamplifier output to top plates at that strobe. A ratio of 1 or less leaves no gain
* to refer the error through, and the error then reads -1, which no row passes.
let gain_at_strobe = pre_reference / top_reference
let settle_error_mv = -1
if gain_at_strobe > 1
  let settle_error_mv = abs(pre_moved - pre_reference) / gain_at_strobe * 1000
end

let move_at = from_move + t_logic
echo "t_sd_s = $&t_sd"
echo "move_s = $&move_at"
echo "strobe_s = $&strobe_at"
echo "top_before_v = $&top_before"
echo "top_moved_v = $&top_moved"
echo "top_reference_v = $&top_reference"
echo "pre_moved_v = $&pre_moved"
echo "pre_reference_v = $&pre_reference"
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
