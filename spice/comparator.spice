* Preamp and double-tail latch comparator

.subckt comparator inp inn strobe outp outn vdd vss

* Bias reference
XRB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=138 ; 8.8 uA at tt, keeps the tail under 60 uA at ff_cold
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; L=0.5 to match the tail
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 5x reference, wide for headroom at ss_cold

* Preamplifier
XM1 pre_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.45 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; area halved for the top-plate budget, offset still under 3 mV
XM2 pre_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.45 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; area halved for the top-plate budget, offset still under 3 mV
XRL1 vdd pre_n vss sky130_fd_pr__res_high_po w=0.35 l=22 ; gain about 8 with the smaller pair, which divides the latch offset
XRL2 vdd pre_p vss sky130_fd_pr__res_high_po w=0.35 l=22 ; gain about 8 with the smaller pair, which divides the latch offset

* Miller neutralization
* Each input drives an off device on the opposite output, source tied to drain, whose two overlaps
* cancel the input device's Cgd across the gain. It also lowers the large-signal top-plate charge.
XMN1 pre_p inp pre_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; input charge near constant over the input range
XMN2 pre_n inn pre_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; input charge near constant over the input range

* Strobe inverter
XMSN strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; early enable of the second stage
XMSP strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset edge is not critical

* Output equalizer
* The preamp outputs are shorted from the strobe's fall until the DAC has moved, so that after a
* saturating step they settle from zero rather than from their full swing. Six long-channel
* inverters release the short about 1.7 ns after the fall at ss_cold, and follow the DAC over corners.
XMD1N sl1 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P sl1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2N sl2 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P sl2 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3N sl3 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3P sl3 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD4N sl4 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4P sl4 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD5N sl5 sl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5P sl5 sl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD6N strobe_late sl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD6P strobe_late sl5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEP1 eq_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEP2 eq_b strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN1 eq_b strobe_b eq_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN2 eq_mid strobe_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEQ pre_p eq_b pre_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Latch first stage
XMLT ltail strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow enough that the second stage is enabled mid-integration
XML1 di_p pre_p ltail vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 8 mV pair offset, about 1 mV at the input
XML2 di_n pre_n ltail vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 8 mV pair offset, about 1 mV at the input
XMR1 di_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset within the 3.1 ns low phase
XMR2 di_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset within the 3.1 ns low phase

* Latch second stage
XMPT ptail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the latch PMOS for fast regeneration
XMP1 lat_p lat_n ptail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x NMOS, widened with it for offset
XMP2 lat_n lat_p ptail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x NMOS, widened with it for offset
XMN3 lat_p lat_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; widened for offset, which only the preamp gain divides
XMN4 lat_n lat_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; widened for offset, which only the preamp gain divides
XMI1 lat_p di_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds the latch low in reset, widened for offset
XMI2 lat_n di_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds the latch low in reset, widened for offset

* Set and reset inverters
XMSN1 set_b lat_p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; light load on the latch
XMSP1 set_b lat_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the latch
XMSN2 reset_b lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; light load on the latch
XMSP2 reset_b lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the latch

* Output NAND latch
XMQP1 q_p set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; drives the buffer and the other NAND
XMQP2 q_p q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; drives the buffer and the other NAND
XMQN1 q_p set_b qs_p vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two in series
XMQN2 qs_p q_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two in series
XMQP3 q_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; drives the buffer and the other NAND
XMQP4 q_n q_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; drives the buffer and the other NAND
XMQN3 q_n reset_b qs_n vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two in series
XMQN4 qs_n q_p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two in series

* Output buffers
* Each output inverts the opposite NAND, so a falling outp follows the first NAND to switch.
XMBN1 outp q_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; sized for the controller's 50 fF pin load
XMBP1 outp q_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sized for the controller's 50 fF pin load
XMBN2 outn q_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; same as outp, for balance
XMBP2 outn q_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as outp, for balance

.ends comparator
