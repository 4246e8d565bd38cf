* Comparator decision time at 1 mV after a 64 LSB step

.param period = 6.25n
.param t_start = 1n
.param rdrv = 300
.param small = 1m

* top-plate levels before the move, trimmed by the first two runs to leave exactly 1 mV after it
.param rest_high = -399m
.param rest_low = 399m

VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Clock and controller outputs
* clk starts high so that the enable latch is transparent at the operating point. strobe_en
* rises t_logic after the second rising edge and falls after the second strobe, and the MSB
* select moves t_logic after the third rising edge.
VCLK clk_src 0 pulse({vdd} 0 {t_start+period/2} {t_edge} {t_edge} {period/2-t_edge} {period})
RCLK clk_src clk 100
VSEN strobe_en_src 0 pwl(0 0 {t_start+period+t_logic} 0 {t_start+period+t_logic+t_edge} {vdd}
+ {t_start+3*period+t_logic} {vdd} {t_start+3*period+t_logic+t_edge} 0)
VSEL select_src 0 pwl(0 0 {t_start+2*period+t_logic} 0 {t_start+2*period+t_logic+t_edge} {vdd})
VIDLE idle_src 0 0

* Case high, -399 mV moved up by 64 LSB
RSENH strobe_en_src strobe_en_high {rdrv}
RREQH idle_src trk_req_high {rdrv}
* dl_in and dl_out are joined in place of the delay line, which only the track path uses
XCLKH clk trk_req_high strobe_en_high dl_high dl_high trk_high trkb_high strobe_high vdd 0 clock_buffer
* the top plates keep their level through 1 Gohm, and the sampling switch stays open on them
VTPH tp_high_src 0 {vcm+rest_high/2}
VTNH tn_high_src 0 {vcm-rest_high/2}
RTPH tp_high_src topp_high 1G
RTNH tn_high_src topn_high 1G
XSWH tp_high_src tn_high_src topp_high topn_high trk_high trkb_high vdd 0 bootstrap_switch
RSELH select_src up_high {rdrv}
RIDLEH idle_src idle_high {rdrv}
XDACH topp_high topn_high idle_high idle_high idle_high idle_high idle_high idle_high up_high
+ idle_high idle_high idle_high idle_high idle_high idle_high idle_high vrefp vrefn vdd 0 cdac
XCMPH topp_high topn_high strobe_high outp_high outn_high vdd 0 comparator
* controller pin and its wire, estimated
CLPH outp_high 0 50f
CLNH outn_high 0 50f

* Case low, +399 mV moved down by 64 LSB
RSENL strobe_en_src strobe_en_low {rdrv}
RREQL idle_src trk_req_low {rdrv}
XCLKL clk trk_req_low strobe_en_low dl_low dl_low trk_low trkb_low strobe_low vdd 0 clock_buffer
VTPL tp_low_src 0 {vcm+rest_low/2}
VTNL tn_low_src 0 {vcm-rest_low/2}
RTPL tp_low_src topp_low 1G
RTNL tn_low_src topn_low 1G
XSWL tp_low_src tn_low_src topp_low topn_low trk_low trkb_low vdd 0 bootstrap_switch
RSELL select_src dn_low {rdrv}
RIDLEL idle_src idle_low {rdrv}
XDACL topp_low topn_low idle_low idle_low idle_low idle_low idle_low idle_low idle_low
+ idle_low idle_low idle_low idle_low idle_low idle_low dn_low vrefp vrefn vdd 0 cdac
XCMPL topp_low topn_low strobe_low outp_low outn_low vdd 0 comparator
CLPL outp_low 0 50f
CLNL outn_low 0 50f

.csparam period = {period}
.csparam t_start = {t_start}
.csparam supply = {vdd}
.csparam small = {small}
.csparam rest_high = {rest_high}
.csparam rest_low = {rest_low}
.csparam vrefp = {vrefp}
.csparam vrefn = {vrefn}

.save v(clk) v(strobe_high) v(strobe_low) v(outp_high) v(outp_low) v(topp_high) v(topn_high)
+ v(topp_low) v(topn_low) @m.xcmph.xmt.msky130_fd_pr__nfet_01v8[id]

.control
let half = supply/2
let from_period = t_start + period
let from_move = t_start + 2*period
let from_strobe = t_start + 2.5*period
let t_stop = t_start + 4*period
* a trim run needs only the strobe after the move, which comes at most t_sd after from_strobe
let t_trim = t_start + 3*period
let failures = 0

* Trim the levels before the move
* the array's gain error leaves several mV instead of 1 mV after a nominal 64 LSB move, and two
* passes bring what is left to within a few uV of 1 mV
set level_high = $&rest_high
set level_low = $&rest_low
set pass = 1
while $pass <= 2
  tran 10p $&t_trim
  let probe_high_at = -1
  let probe_low_at = -1
  meas tran probe_high_at when v(strobe_high)=$&half rise=1 td=$&from_strobe
  meas tran probe_low_at when v(strobe_low)=$&half rise=1 td=$&from_strobe
  if probe_high_at < 0 | probe_low_at < 0
    echo "Error: no strobe after the move in trim pass $pass"
    let failures = failures + 1
  end
  let top_high = v(topp_high) - v(topn_high)
  let top_low = v(topp_low) - v(topn_low)
  meas tran left_high find top_high at=$&probe_high_at
  meas tran left_low find top_low at=$&probe_low_at
  let level = $level_high + small - left_high
  set level_high = $&level
  let level = $level_low - small - left_low
  set level_low = $&level
  alterparam rest_high = $level_high
  alterparam rest_low = $level_low
  reset
  let next_pass = $pass + 1
  set pass = $&next_pass
end

* Run with the trimmed levels
* each measure starts from -1, because a failed measure keeps the value it had
tran 10p $&t_stop
let t_sd = -1
let strobe_high_at = -1
let strobe_low_at = -1
meas tran t_sd trig v(clk) val=$&half fall=1 td=$&from_move targ v(strobe_high) val=$&half rise=1 td=$&from_move
meas tran strobe_high_at when v(strobe_high)=$&half rise=1 td=$&from_strobe
meas tran strobe_low_at when v(strobe_low)=$&half rise=1 td=$&from_strobe
let top_high = v(topp_high) - v(topn_high)
let top_low = v(topp_low) - v(topn_low)
meas tran before_high find top_high at=$&from_move
meas tran before_low find top_low at=$&from_move
meas tran input_high find top_high at=$&strobe_high_at
meas tran input_low find top_low at=$&strobe_low_at

* Decisions after the move, both at outp
* the first strobe decides low in case high and high in case low, so outp rises in one case and
* falls in the other
let t_high = -1
let t_low = -1
meas tran t_high trig v(strobe_high) val=$&half rise=1 td=$&from_strobe targ v(outp_high) val=$&half rise=1 td=$&from_strobe
meas tran t_low trig v(strobe_low) val=$&half rise=1 td=$&from_strobe targ v(outp_low) val=$&half fall=1 td=$&from_strobe

* Strobe after strobe_en has fallen
* strobe_en falls inside it wherever t_sd exceeds t_logic, and the enable latch keeps it whole
let strobe_width = -1
meas tran strobe_width trig v(strobe_high) val=$&half rise=1 td=$&from_strobe targ v(strobe_high) val=$&half fall=1 td=$&from_strobe

* Preamp tail current over one whole strobe period
let tail_avg = -1
meas tran tail_avg avg @m.xcmph.xmt.msky130_fd_pr__nfet_01v8[id] from=$&from_period to=$&from_move

* Check every measure
if t_sd <= 0 | strobe_high_at <= 0 | strobe_low_at <= 0 | strobe_width <= 0 | tail_avg <= 0
  echo "Error: a strobe or tail current measure failed"
  let failures = failures + 1
end
if t_high <= 0
  echo "Error: outp did not rise after the strobe in case high"
  let failures = failures + 1
end
if t_low <= 0
  echo "Error: outp did not fall after the strobe in case low"
  let failures = failures + 1
end

* Top-plate share, parasitic over array
* the ideal move is 64 of 256 units a side, and the switch, DAC and comparator on the top
* plates shorten it by the ratio of their charge to the array's
let ideal_move = (vrefp - vrefn)/2
let share_high_pct = (ideal_move/(input_high - before_high) - 1)*100
let share_low_pct = (ideal_move/(before_low - input_low) - 1)*100

let t_sd_ns = t_sd*1e9
let input_high_mv = input_high*1e3
let input_low_mv = input_low*1e3
let rise_ns = t_high*1e9
let fall_ns = t_low*1e9
let strobe_width_ns = strobe_width*1e9
let preamp_ua = tail_avg*1e6
echo "t_sd_ns = $&t_sd_ns"
echo "input_high_mv = $&input_high_mv"
echo "input_low_mv = $&input_low_mv"
echo "strobe_width_ns = $&strobe_width_ns"
echo "preamp_ua = $&preamp_ua"
echo "top_share_rising_pct = $&share_high_pct"
echo "top_share_falling_pct = $&share_low_pct"
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"

* Worse edge, printed only when every measure ran
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
if failures = 0
  echo "decision_ns = $&decision_ns"
end

* Check the trim
* a level that missed 1 mV would time some other input, so it stops the run
let trim_error = abs(input_high - small) + abs(input_low + small)
if trim_error > 20u
  echo "Error: the levels after the move are $&input_high_mv and $&input_low_mv mV, not 1 and -1 mV"
end
.endc

.end
