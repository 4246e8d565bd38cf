* Comparator decision time at 1 mV

.param period = 6.25n
.param t_sd = {t_logic*2/3}
.param t_start = 1n
.param t_strobe = {t_start + period/2 + t_sd}
.param t_dac = {t_start + t_logic}

VDD vdd 0 {vdd}

* DAC top plates
* 180 ohm with 2.4 pF gives the array's own 0.43 ns settling constant, so the inputs settle within
* the window between the DAC move (clock edge plus t_logic) and the next strobe at every corner.
VINP inp_src 0 pwl(0 {vcm-0.5m} {t_dac+2*period} {vcm-0.5m} {t_dac+2*period+t_edge} {vcm+0.5m} {t_dac+3*period} {vcm+0.5m} {t_dac+3*period+t_edge} {vcm-0.5m})
VINN inn_src 0 pwl(0 {vcm+0.5m} {t_dac+2*period} {vcm+0.5m} {t_dac+2*period+t_edge} {vcm-0.5m} {t_dac+3*period} {vcm-0.5m} {t_dac+3*period+t_edge} {vcm+0.5m})
RSP inp_src inp 180
RSN inn_src inn 180
CTP inp 0 2.4p
CTN inn 0 2.4p

* strobe, 300 ohm for the clock buffer's output stage
VSTB strobe_src 0 pulse(0 {vdd} {t_strobe} {t_edge} {t_edge} {period/2-t_edge} {period})
RSTB strobe_src strobe 300

XDUT inp inn strobe outp outn vdd 0 comparator

* register input and wire
CLP outp 0 12f
CLN outn 0 12f

.save v(strobe) v(outp) v(outn) @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
.tran 4p {t_start+4*period+1n}

* strobes 0 and 1 decide low, 2 decides high, 3 low again
.meas tran t_high TRIG v(strobe) VAL={vdd/2} RISE=1 TD={t_strobe+2*period-0.5n} TARG v(outp) VAL={vdd/2} RISE=1 TD={t_strobe+2*period-0.5n}
.meas tran t_low TRIG v(strobe) VAL={vdd/2} RISE=1 TD={t_strobe+3*period-0.5n} TARG v(outn) VAL={vdd/2} RISE=1 TD={t_strobe+3*period-0.5n}
.meas tran decision_ns PARAM='max(t_high, t_low)*1e9'

* preamp tail current over one whole strobe period
.meas tran tail_avg AVG @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] FROM={t_start+period} TO={t_start+2*period}
.meas tran preamp_ua PARAM='tail_avg*1e6'

.end
