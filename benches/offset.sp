* Comparator input offset from a slow ramp

.param period = 6.25n
.param t_sd = {t_logic*2/3}
.param t_strobe = {1n + period/2 + t_sd}
.param strobes = 26
.param t_stop = {t_strobe + strobes*period}

* differential input at strobe k is d_start + k*d_step
.param d_start = -12.5m
.param d_step = 1m
.param d_zero = {d_start - d_step*t_strobe/period}
.param d_end = {d_zero + d_step*t_stop/period}

.csparam period = {period}
.csparam t_strobe = {t_strobe}
.csparam t_edge = {t_edge}
.csparam strobes = {strobes}
.csparam supply = {vdd}

VDD vdd 0 {vdd}

* DAC top plates, 180 ohm and 2.4 pF as in the decision bench
VINP inp_src 0 pwl(0 {vcm+d_zero/2} {t_stop} {vcm+d_end/2})
VINN inn_src 0 pwl(0 {vcm-d_zero/2} {t_stop} {vcm-d_end/2})
RSP inp_src inp 180
RSN inn_src inn 180
CTP inp 0 2.4p
CTN inn 0 2.4p

* strobe at the converter's rate, 300 ohm for the clock buffer's output stage
VSTB strobe_src 0 pulse(0 {vdd} {t_strobe} {t_edge} {t_edge} {period/2-t_edge} {period})
RSTB strobe_src strobe 300

XDUT inp inn strobe outp outn vdd 0 comparator

* register input and wire
CLP outp 0 12f
CLN outn 0 12f

.save v(inp) v(inn) v(outp)

.control
let grid = 50p
set found = 0
set trip = 0
set first_low = 1
set strobe_count = $&strobes

* find the trip in two passes, 1 mV steps then 0.1 mV steps around the bracket
set pass = 1
while $pass <= 2
  let t_stop = t_strobe + $strobe_count*period
  tran $&grid $&t_stop 0 20p
  linearize v(inp) v(inn) v(outp)
  let vdiff = v(inp) - v(inn)
  let vout = v(outp)
  let below = 0
  let above = 0
  let hits = 0

  * sample the input at each strobe's mid edge and the decision just before it falls
  let k = 1
  while k < $strobe_count
    let at_input = floor((t_strobe + k*period + t_edge/2)/grid + 0.5)
    let at_output = floor((t_strobe + k*period + period/2 - 0.3n)/grid + 0.5)
    let previous = floor((t_strobe + (k-1)*period + t_edge/2)/grid + 0.5)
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
