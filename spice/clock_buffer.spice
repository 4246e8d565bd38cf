* Sampling and strobe clock buffer

* Inverter
.subckt clock_buffer_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_buffer_inv

* Two-input NOR
.subckt clock_buffer_nor a b out vdd vss wn=0.42 wp=1.68
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_buffer_nor

* Transmission gate
.subckt clock_buffer_tg a b en enb vdd vss
* minimum devices, the flop nodes carry one inverter gate each
XMN a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_buffer_tg

* MOS load, each device with its source and drain on its own rail
.subckt clock_buffer_load node vdd vss wn=0.42 wp=0.84 l=1
XMP vdd node vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN vss node vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_buffer_load

.subckt clock_buffer clk trk_req strobe_en dl_in dl_out trk trkb strobe vdd vss

* Local clock phases
* the first inverter is sized for the bench source and a short clock wire
XCK1 clk ckb vdd vss clock_buffer_inv wn=1 wp=2
XCK2 ckb ck vdd vss clock_buffer_inv wn=1 wp=2

* Retiming flop, master-slave on rising clk
XTGM trk_req master ckb ck vdd vss clock_buffer_tg
XIM1 master masterb vdd vss clock_buffer_inv
XIM2 masterb masterfb vdd vss clock_buffer_inv
XTGMF masterfb master ck ckb vdd vss clock_buffer_tg
XTGS masterb slave ck ckb vdd vss clock_buffer_tg
XIS1 slave slaveb vdd vss clock_buffer_inv
XIS2 slaveb slavefb vdd vss clock_buffer_inv
XTGSF slavefb slave ckb ck vdd vss clock_buffer_tg
* sized as the delay line's unloaded stages, so its first tap sees their edge
XIQ slave dl_in vdd vss clock_buffer_inv wn=1.5 wp=1.5

* Track buffer, non-overlapping
* trk falls straight from dl_out, and trkb rises only once trk has fallen (and back again)
XIA dl_out dlb vdd vss clock_buffer_inv wn=1 wp=2
XIB dlb dlt vdd vss clock_buffer_inv wn=0.42 wp=0.84
* weak pull-up, so trkmid falls slowly at the start of track
XNT dlb trkb trkpre vdd vss clock_buffer_nor wn=0.84 wp=1
* trk on the rail-side PMOS, so the fall of trkbpre does not couple back into trk
XNB trk dlt trkbpre vdd vss clock_buffer_nor
XIT1 trkpre trkmid vdd vss clock_buffer_inv wn=0.42 wp=1
* Final stages, sized for the switch pair's gates and about 26 fF of trk and of trkb wiring
* in the drawn switch. trk is held low by a 6 um NMOS while trkb falls, and trkb falls through a
* narrow NMOS. Both edges that start track are slow, and only trkb's rise, which takes the sample,
* is fast.
XIT2 trkmid trk vdd vss clock_buffer_inv wn=6 wp=2
XIB1 trkbpre trkbmid vdd vss clock_buffer_inv wn=1 wp=0.42
XIB2 trkbmid trkb vdd vss clock_buffer_inv wn=0.7 wp=6

* Strobe delay from the falling clk edge
* The loads on sd1 and sd2 set t_sd and outweigh their drawn wiring, which adds about 8%. Each
* edge crosses one load through an NMOS and the other through a PMOS, so the strobe keeps its
* width at every corner. The path starts from clk rather than ckb, which carries the flop's wiring.
* the short nodes are driven hard, because their wiring delays them in proportion to the drive
XSD0 clk sdc vdd vss clock_buffer_inv wn=1.26 wp=2.52
XSD1 sdc sd1 vdd vss clock_buffer_inv wn=2.52 wp=2.52
XSC1 sd1 vdd vss clock_buffer_load wn=4 wp=4 l=3.8
* gated here while sd1 is low, so the output stages carry no latch wiring
XSD2 enlb sd1 sd2 vdd vss clock_buffer_nor wn=2.52 wp=5.04
* MOS loads lose capacitance at high thresholds, so a share of MIM keeps t_sd following the
* controller's delay from ss_cold to ff_hot. At ss_cold t_sd is 1.47 ns, so that 15% less still
* stays above the 1.21 ns at which the comparator misses a 1 mV decision after a 64 LSB move.
XSC2 sd2 vdd vss clock_buffer_load wn=4 wp=4 l=2.35
XSM2 sd2 vdd sky130_fd_pr__cap_mim_m3_1 w=6.6 l=4.75
XSDO sd2 sdo vdd vss clock_buffer_inv wn=2 wp=4
* drives one comparator strobe input
XSTO sdo strobe vdd vss clock_buffer_inv wn=3 wp=6

* Strobe enable latch, transparent while sd2 is low
* strobe_en moves t_logic after the rising edge, which may fall inside a strobe once t_sd exceeds
* t_logic, so it reaches the gate only between strobes and never cuts or starts one
XSDB sd2 sdb vdd vss clock_buffer_inv
XSDD sdb sdd vdd vss clock_buffer_inv
XTGE strobe_en enl sdb sdd vdd vss clock_buffer_tg
XIE1 enl enlb vdd vss clock_buffer_inv
XIE2 enlb enlq vdd vss clock_buffer_inv
XTGEF enlq enl sdd sdb vdd vss clock_buffer_tg

.ends clock_buffer
