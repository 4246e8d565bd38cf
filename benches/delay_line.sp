Delay line code sweep

* Bench timing
* One code a clock cycle. The line's input rises at the start of each cycle and the code for
* that cycle arrives with it, so that the rise and the code's step share one stretch of short
* time steps. The input then falls at mid-cycle, the sampling edge's polarity, half a cycle
* after the code, and its delay to the output is that code's.
.param tper = 6.25n
.param tstart = 2n
.param rdrv = 300
.param tcode = {tstart}
.csparam tper = {tper}
.csparam tstart = {tstart}

* Supply
Vsup vdd 0 {vdd}

* Inverter of the clock buffer's sizes, for the driver and the load
.subckt bench_inv in out vdd vss wn=1 wp=2
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* Input, driven as the clock buffer's flop output stage drives it
Vin insrc 0 pulse({vdd} 0 {tstart} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
Rin insrc inb 100
XDRV inb dl_in vdd 0 bench_inv wn=1.5 wp=1.5

* Delay code, one step a cycle, through the controller's port registers
.include controller_port.spice
Vb0 b0src 0 pulse(0 {vdd} {tcode + tper} {t_edge} {t_edge} {tper - t_edge} {2*tper})
Vb1 b1src 0 pulse(0 {vdd} {tcode + 2*tper} {t_edge} {t_edge} {2*tper - t_edge} {4*tper})
Vb2 b2src 0 pulse(0 {vdd} {tcode + 4*tper} {t_edge} {t_edge} {4*tper - t_edge} {8*tper})
Vb3 b3src 0 pulse(0 {vdd} {tcode + 8*tper} {t_edge} {t_edge} {8*tper - t_edge} {16*tper})
Vt0 t0src 0 pwl(0 0 {tcode + 16*tper} 0 {tcode + 16*tper + t_edge} {vdd})
Vt1 t1src 0 pwl(0 0 {tcode + 32*tper} 0 {tcode + 32*tper + t_edge} {vdd})
Vt2 t2src 0 pwl(0 0 {tcode + 48*tper} 0 {tcode + 48*tper + t_edge} {vdd})
Vt3 t3src 0 pwl(0 0 {tcode + 64*tper} 0 {tcode + 64*tper + t_edge} {vdd})
Vt4 t4src 0 pwl(0 0 {tcode + 80*tper} 0 {tcode + 80*tper + t_edge} {vdd})
Vt5 t5src 0 pwl(0 0 {tcode + 96*tper} 0 {tcode + 96*tper + t_edge} {vdd})
Vt6 t6src 0 pwl(0 0 {tcode + 112*tper} 0 {tcode + 112*tper + t_edge} {vdd})
Rb0 b0src b0d {rdrv}
Rb1 b1src b1d {rdrv}
Rb2 b2src b2d {rdrv}
Rb3 b3src b3d {rdrv}
Rt0 t0src t0d {rdrv}
Rt1 t1src t1d {rdrv}
Rt2 t2src t2d {rdrv}
Rt3 t3src t3d {rdrv}
Rt4 t4src t4d {rdrv}
Rt5 t5src t5d {rdrv}
Rt6 t6src t6d {rdrv}
XPb0 b0d b0 vdd 0 controller_port
XPb1 b1d b1 vdd 0 controller_port
XPb2 b2d b2 vdd 0 controller_port
XPb3 b3d b3 vdd 0 controller_port
XPt0 t0d t0 vdd 0 controller_port
XPt1 t1d t1 vdd 0 controller_port
XPt2 t2d t2 vdd 0 controller_port
XPt3 t3d t3 vdd 0 controller_port
XPt4 t4d t4 vdd 0 controller_port
XPt5 t5d t5 vdd 0 controller_port
XPt6 t6d t6 vdd 0 controller_port

* Line under test
XDLY dl_in dl_out t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 vdd 0 delay_line

* Load, the track buffer's first inverter and the gates behind it
XIA dl_out dlb vdd 0 bench_inv wn=1 wp=2
XIB dlb dlt vdd 0 bench_inv wn=0.42 wp=0.84
XIC dlb dlc vdd 0 bench_inv wn=0.84 wp=3

* Tolerances
* Default tolerances scatter the steps by several ps, and reltol 1e-4 still by up to 0.9 ps at
* sf_cold. At reltol 3e-5 no step moved by more than 0.14 ps against a 4 ps largest step.
.options reltol=3e-5 trtol=1 klu method=trap
.tran 1n {tstart + 129*tper}

.control
save dl_in dl_out vdd
run

* Reference level
let half = v(vdd)[0] / 2

* Falling-edge delay of every code
echo "* code delay_ns" > delays.dat
let k = 0
while k < 128
  let from = tstart + k * tper + tper / 4
  let edge = -1
  meas tran edge trig v(dl_in) val=$&half td=$&from fall=1 targ v(dl_out) val=$&half td=$&from fall=1
  let edge_ns = edge * 1e9
  echo "$&k $&edge_ns" >> delays.dat
  let k = k + 1
end
echo "delay_ns_code127 = $&edge_ns"
.endc

.end
