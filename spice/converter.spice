* Two-channel converter core

.subckt converter vinp vinn clk trk_req1 strobe_en1 up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 up1_6 dn1_0
+ dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn1_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 b1_0 b1_1 b1_2 b1_3 comp1
+ trk_req2 strobe_en2 up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 up2_6 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ dn2_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 b2_0 b2_1 b2_2 b2_3 comp2 vrefp vrefn vdd vss

* channel 1 samples five cycles after channel 2, and carries the tuned delay
XCH1 vinp vinn clk trk_req1 strobe_en1 up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 up1_6 dn1_0 dn1_1 dn1_2
+ dn1_3 dn1_4 dn1_5 dn1_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 b1_0 b1_1 b1_2 b1_3 comp1 vrefp vrefn
+ vdd vss channel
* channel 2, delay held at mid-code by the controller
XCH2 vinp vinn clk trk_req2 strobe_en2 up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 up2_6 dn2_0 dn2_1 dn2_2
+ dn2_3 dn2_4 dn2_5 dn2_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 b2_0 b2_1 b2_2 b2_3 comp2 vrefp vrefn
+ vdd vss channel

* input and clock routes between the channels, 20 fF each estimated
CWIP vinp vss 20f
CWIN vinn vss 20f
CWCK clk vss 20f
.ends converter
