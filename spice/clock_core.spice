* Sampling-clock core, both channels as drawn

.include delay_line.spice
.include clock_buffer.spice
.include bootstrap_switch.spice

* Channel 1 is drawn left of the clock axis, channel 2 right of it, as mirror images
.subckt clock_core clk
+ ch1_trk_req ch1_strobe_en ch1_strobe ch1_t0 ch1_t1 ch1_t2 ch1_t3 ch1_t4 ch1_t5 ch1_t6
+ ch1_b0 ch1_b1 ch1_b2 ch1_b3 ch1_inp ch1_inn ch1_outp ch1_outn
+ ch2_trk_req ch2_strobe_en ch2_strobe ch2_t0 ch2_t1 ch2_t2 ch2_t3 ch2_t4 ch2_t5 ch2_t6
+ ch2_b0 ch2_b1 ch2_b2 ch2_b3 ch2_inp ch2_inn ch2_outp ch2_outn
+ vdd vss

* channel 1
XCLK1 clk ch1_trk_req ch1_strobe_en ch1_dl_in ch1_dl_out ch1_trk ch1_trkb ch1_strobe vdd vss clock_buffer
XDLY1 ch1_dl_in ch1_dl_out ch1_t0 ch1_t1 ch1_t2 ch1_t3 ch1_t4 ch1_t5 ch1_t6 ch1_b0 ch1_b1 ch1_b2 ch1_b3
+ vdd vss delay_line
XSW1 ch1_inp ch1_inn ch1_outp ch1_outn ch1_trk ch1_trkb vdd vss bootstrap_switch

* channel 2
XCLK2 clk ch2_trk_req ch2_strobe_en ch2_dl_in ch2_dl_out ch2_trk ch2_trkb ch2_strobe vdd vss clock_buffer
XDLY2 ch2_dl_in ch2_dl_out ch2_t0 ch2_t1 ch2_t2 ch2_t3 ch2_t4 ch2_t5 ch2_t6 ch2_b0 ch2_b1 ch2_b2 ch2_b3
+ vdd vss delay_line
XSW2 ch2_inp ch2_inn ch2_outp ch2_outn ch2_trk ch2_trkb vdd vss bootstrap_switch

.ends clock_core
