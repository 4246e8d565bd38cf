* One converter channel

.subckt channel inp inn clk trk_req strobe_en up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 comp vrefp vrefn vdd vss

* sampling clock path
XCLK clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd vss clock_buffer
XDLY dl_in dl_out t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 vdd vss delay_line

* sampler, DAC and comparator
XSW inp inn topp topn trk trkb vdd vss bootstrap_switch
XDAC topp topn up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 vrefp vrefn vdd vss cdac
XCMP topp topn strobe comp compb vdd vss comparator

* controller pin load, about 16 gate inputs and their wire, 50 fF estimated
CWC comp vss 50f
* complement is used only for balance, same estimate
CWCB compb vss 50f
.ends channel
