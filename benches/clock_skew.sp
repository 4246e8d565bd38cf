Sampling skew between channels

* Bench timing
* Channel 1 tracks from the second rising edge and samples at the fourth, and channel 2 tracks
* from the fifth and samples at the seventh. Neither channel's clock path switches while the
* other samples, as in the converter, where the two instants are five cycles apart.
.param tper = 6.25n
.param tstart = 1n
.param rdrv = 300
.param level = 1.4

* Supply and the shared clock
Vsup vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {tstart} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
Rclk clksrc clk 100

* Controller outputs, t_logic after a rising edge
Vreq1 req1src 0 pwl(0 0 {tstart + t_logic} 0 {tstart + t_logic + t_edge} {vdd}
+ {tstart + 2*tper + t_logic} {vdd} {tstart + 2*tper + t_logic + t_edge} 0)
Rreq1 req1src trk_req1 {rdrv}
Vreq2 req2src 0 pwl(0 0 {tstart + 3*tper + t_logic} 0 {tstart + 3*tper + t_logic + t_edge} {vdd}
+ {tstart + 5*tper + t_logic} {vdd} {tstart + 5*tper + t_logic + t_edge} 0)
Rreq2 req2src trk_req2 {rdrv}
Vsen sensrc 0 {vdd}
Rsen1 sensrc strobe_en1 {rdrv}
Rsen2 sensrc strobe_en2 {rdrv}

* Both delay codes at 64
Vhigh highsrc 0 {vdd}
Rt01 highsrc t01 {rdrv}
Rt11 highsrc t11 {rdrv}
Rt21 highsrc t21 {rdrv}
Rt31 highsrc t31 {rdrv}
Rt02 highsrc t02 {rdrv}
Rt12 highsrc t12 {rdrv}
Rt22 highsrc t22 {rdrv}
Rt32 highsrc t32 {rdrv}
Rlow1 low1 0 {rdrv}
Rlow2 low2 0 {rdrv}

* Channel 1 clock path and sampler
XCLK1 clk trk_req1 strobe_en1 dl_in1 dl_out1 trk1 trkb1 strobe1 vdd 0 clock_buffer
XDLY1 dl_in1 dl_out1 t01 t11 t21 t31 low1 low1 low1 low1 low1 low1 low1 vdd 0 delay_line
XSW1 inp inn outp1 outn1 trk1 trkb1 vdd 0 bootstrap_switch

* Channel 2 clock path and sampler
XCLK2 clk trk_req2 strobe_en2 dl_in2 dl_out2 trk2 trkb2 strobe2 vdd 0 clock_buffer
XDLY2 dl_in2 dl_out2 t02 t12 t22 t32 low2 low2 low2 low2 low2 low2 low2 vdd 0 delay_line
XSW2 inp inn outp2 outn2 trk2 trkb2 vdd 0 bootstrap_switch

* Loads
Vcm cmsrc 0 {vcm}
Rinp cmsrc inp 50
Rinn cmsrc inn 50
* DAC arrays, 256 half-LSB units of about 12 fF a side
CDACP1 outp1 0 3.1p
CDACN1 outn1 0 3.1p
CDACP2 outp2 0 3.1p
CDACN2 outn2 0 3.1p
* comparator strobe inputs, estimated
CSTB1 strobe1 0 20f
CSTB2 strobe2 0 20f

* Sampling instants
* Each instant is the mean of the two switch gates falling through the level.
.meas tran gp1 when v(xsw1.xp.g)={level} fall=1 td={tstart + 2.5*tper}
.meas tran gn1 when v(xsw1.xn.g)={level} fall=1 td={tstart + 2.5*tper}
.meas tran gp2 when v(xsw2.xp.g)={level} fall=1 td={tstart + 5.5*tper}
.meas tran gn2 when v(xsw2.xn.g)={level} fall=1 td={tstart + 5.5*tper}
.meas tran skew_ps param='((gp1 + gn1)/2 - (gp2 + gn2)/2 + 3*tper) * 1e12'

* Tolerances as in the delay sweep, so solver scatter stays well under a picosecond
.options reltol=1e-4 trtol=1 klu method=trap
.tran 200p {tstart + 6.5*tper}
.save v(xsw1.xp.g) v(xsw1.xn.g) v(xsw2.xp.g) v(xsw2.xn.g)

.end
