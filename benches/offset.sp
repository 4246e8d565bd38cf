* Comparator input offset from a slow ramp

.param period = 6.25n
.param t_start = 1n
.param t_fall = {t_start + period/2}
.param rdrv = 300
.param strobes = 26
.param t_stop = {t_fall + (strobes + 0.5)*period}

* differential input at falling clk edge k is d_start + k*d_step
.param d_start = -12.5m
.param d_step = 1m
.param d_zero = {d_start - d_step*t_fall/period}
.param d_end = {d_zero + d_step*t_stop/period}

.csparam period = {period}
.csparam t_fall = {t_fall}
.csparam strobes = {strobes}
.csparam supply = {vdd}

VDD vdd 0 {vdd}

* DAC top plates, 180 ohm and 3.1 pF
VINP inp_src 0 pwl(0 {vcm+d_zero/2} {t_stop} {vcm+d_end/2})
VINN inn_src 0 pwl(0 {vcm-d_zero/2} {t_stop} {vcm-d_end/2})
RSP inp_src inp 180
RSN inn_src inn 180
CTP inp 0 3.1p
CTN inn 0 3.1p

* Strobe from the channel's own clock buffer
* clk starts high so that the enable latch is transparent at the operating point, and strobe_en
* is held high. dl_in and dl_out are joined in place of the delay line.
VCLK clk_src 0 pulse({vdd} 0 {t_fall} {t_edge} {t_edge} {period/2-t_edge} {period})
RCLK clk_src clk 100
VSEN strobe_en_src 0 {vdd}
RSEN strobe_en_src strobe_en {rdrv}
VREQ trk_req_src 0 0
RREQ trk_req_src trk_req {rdrv}
XCLK clk trk_req strobe_en dl dl trk trkb strobe vdd 0 clock_buffer
* bootstrap switch gates, estimated
CTRK trk 0 8f
CTRKB trkb 0 35f

XDUT inp inn strobe outp outn vdd 0 comparator

* controller pin and its wire, estimated
CLP outp 0 50f
CLN outn 0 50f

.save v(inp) v(inn) v(outp) v(strobe)

.control
let grid = 50p
let half = supply/2
set found = 0
set trip = 0
set first_low = 1
set strobe_count = $&strobes

* find the trip in two passes, 1 mV steps then 0.1 mV steps around the bracket
set pass = 1
while $pass <= 2
  let t_stop = t_fall + ($strobe_count + 0.5)*period
  tran $&grid $&t_stop 0 50p
  meas tran strobe_at when v(strobe)=$&half rise=1
  set strobe_time = $&strobe_at
  linearize v(inp) v(inn) v(outp)
  let t_strobe = $strobe_time
  let vdiff = v(inp) - v(inn)
  let vout = v(outp)
  let below = 0
  let above = 0
  let hits = 0

  * sample the input at each strobe's mid edge and the decision just before it falls
  let k = 1
  while k < $strobe_count
    let at_input = floor((t_strobe + k*period)/grid + 0.5)
    let at_output = floor((t_strobe + k*period + period/2 - 0.3n)/grid + 0.5)
    let previous = floor((t_strobe + (k-1)*period)/grid + 0.5)
    let previous_out = floor((t_strobe + (k-1)*period + period/2 - 0.3n)/grid + 0.5)
    if k = 1
      if vout[previous_out] > supply/2
        set first_low = 0
      end
    end
    if hits = 0
      if vout[at_output] > supply/2
        let below = vdiff[previous]
        let above = vdiff[at_input]
        let hits = 1
      end
    end
    let k = k + 1
  end

  * a ramp that starts high or never trips gives no figure
  if hits = 0
    echo "offset search: no trip in pass $pass"
  else
    let found = $found + 1
    set found = $&found
  end
  let trip = (below + above)/2
  set trip = $&trip
  let fine_start = below - 0.3m

  if $pass = 1
    alterparam d_start = $&fine_start
    alterparam d_step = 0.1m
    alterparam strobes = 18
    set strobe_count = 18
    reset
  end
  let next_pass = $pass + 1
  set pass = $&next_pass
end

if $first_low = 0
  echo "offset search: the first decision was already high"
end
if $found = 2
  if $first_low = 1
    let offset_mv = $trip*1e3
    echo "offset_mv = $&offset_mv"
  end
end
.endc

.end
