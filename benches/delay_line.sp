Delay line code sweep

* Bench timing
* One code a frame of two clock cycles, to keep the sweep short. Track is requested in
* cycle 1, so the retimed track is high in cycle 0 of the next frame and falls at the rise
* that starts its cycle 1. The code changes with the track request, a cycle before it is sampled.
.param tper = 6.25n
.param frame = {2*tper}
.param tstart = 1n
.param rdrv = 300
.param tcode = {tstart + 2*tper + t_logic}

* Supply and clock
Vsup vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {tstart} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
Rclk clksrc clk 100

* Controller outputs, t_logic after a rising edge
Vreq reqsrc 0 pulse(0 {vdd} {tstart + tper + t_logic} {t_edge} {t_edge} {tper - t_edge} {frame})
Rreq reqsrc trk_req {rdrv}
Vsen sensrc 0 pulse(0 {vdd} {tstart + t_logic} {t_edge} {t_edge} {tper - t_edge} {frame})
Rsen sensrc strobe_en {rdrv}

* Delay code, one step a frame
Vb0 b0src 0 pulse(0 {vdd} {tcode + frame} {t_edge} {t_edge} {frame - t_edge} {2*frame})
Vb1 b1src 0 pulse(0 {vdd} {tcode + 2*frame} {t_edge} {t_edge} {2*frame - t_edge} {4*frame})
Vb2 b2src 0 pulse(0 {vdd} {tcode + 4*frame} {t_edge} {t_edge} {4*frame - t_edge} {8*frame})
Vb3 b3src 0 pulse(0 {vdd} {tcode + 8*frame} {t_edge} {t_edge} {8*frame - t_edge} {16*frame})
Vt0 t0src 0 pwl(0 0 {tcode + 16*frame} 0 {tcode + 16*frame + t_edge} {vdd})
Vt1 t1src 0 pwl(0 0 {tcode + 32*frame} 0 {tcode + 32*frame + t_edge} {vdd})
Vt2 t2src 0 pwl(0 0 {tcode + 48*frame} 0 {tcode + 48*frame + t_edge} {vdd})
Vt3 t3src 0 pwl(0 0 {tcode + 64*frame} 0 {tcode + 64*frame + t_edge} {vdd})
Vt4 t4src 0 pwl(0 0 {tcode + 80*frame} 0 {tcode + 80*frame + t_edge} {vdd})
Vt5 t5src 0 pwl(0 0 {tcode + 96*frame} 0 {tcode + 96*frame + t_edge} {vdd})
Vt6 t6src 0 pwl(0 0 {tcode + 112*frame} 0 {tcode + 112*frame + t_edge} {vdd})
Rb0 b0src b0 {rdrv}
Rb1 b1src b1 {rdrv}
Rb2 b2src b2 {rdrv}
Rb3 b3src b3 {rdrv}
Rt0 t0src t0 {rdrv}
Rt1 t1src t1 {rdrv}
Rt2 t2src t2 {rdrv}
Rt3 t3src t3 {rdrv}
Rt4 t4src t4 {rdrv}
Rt5 t5src t5 {rdrv}
Rt6 t6src t6 {rdrv}

* Clock path under test
XCLK clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd 0 clock_buffer
XDLY dl_in dl_out t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 vdd 0 delay_line

* Loads
* the bootstrap pair holds vcm through the 50 ohm source, into an estimate of the DAC arrays
XSW inp inn outp outn trk trkb vdd 0 bootstrap_switch
Vcm cmsrc 0 {vcm}
Rinp cmsrc inp 50
Rinn cmsrc inn 50
* DAC array, 256 half-LSB units of about 8 fF a side
CDACP outp 0 2p
CDACN outn 0 2p
* one comparator strobe input, estimated
CSTB strobe 0 20f

* Tolerances
* Default tolerances scatter the steps by several ps. These hold the scatter near 0.1 ps
* and leave the long idle stretches to the 200 ps step limit.
.options reltol=1e-4 trtol=1
.tran 200p {tstart + 260*tper}

.control
save clk trk strobe vdd
run

* Reference level and frame timing
let half = v(vdd)[0] / 2
let tper = 6.25e-9
let tstart = 1e-9

* Sampling edge of every code
echo "* code delay_ns" > delays.dat
let k = 0
while k < 128
  let from = tstart + (2 * k + 3) * tper - 1e-9
  let edge = -1
  meas tran edge trig v(clk) val=$&half td=$&from rise=1 targ v(trk) val=$&half td=$&from fall=1
  let edge_ns = edge * 1e9
  echo "$&k $&edge_ns" >> delays.dat
  let k = k + 1
end
echo "edge_ns_code127 = $&edge_ns"

* Strobe delay
let from = tstart + 4 * tper
let tsd = -1
meas tran tsd trig v(clk) val=$&half td=$&from fall=1 targ v(strobe) val=$&half td=$&from rise=1
let tsd_ns = tsd * 1e9
echo "t_sd_ns = $&tsd_ns"
.endc

.end
