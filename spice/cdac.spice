* Split-capacitor differential DAC

* Half-LSB unit, 12 fF nominal
* 2.3 um square, about 3.1 pF a side, holds the top-plate parasitic near 3% at ff_cold
.subckt mim_x1 top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
.ends mim_x1

* Binary groups of unit instances
.subckt mim_x2 top bot
XA top bot mim_x1
XB top bot mim_x1
.ends mim_x2

.subckt mim_x4 top bot
XA top bot mim_x2
XB top bot mim_x2
.ends mim_x4

.subckt mim_x8 top bot
XA top bot mim_x4
XB top bot mim_x4
.ends mim_x8

.subckt mim_x16 top bot
XA top bot mim_x8
XB top bot mim_x8
.ends mim_x16

.subckt mim_x32 top bot
XA top bot mim_x16
XB top bot mim_x16
.ends mim_x32

.subckt mim_x64 top bot
XA top bot mim_x32
XB top bot mim_x32
.ends mim_x64

* Bottom-plate driver between the references
* Input low gives vrefp, high gives vrefn
* Widths scale with the half's units for equal settling, 1.3x the first cut with the larger unit
.subckt ref_driver in out vrefp vrefn vss wn=0.42 wp=0.42
XMP out in vrefp vrefp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ref_driver

* Logic inverter on vdd
.subckt ctl_inv in out vdd vss wn=0.75 wp=1.5
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ctl_inv

* Drivers of one bit, both arrays
* up moves the positive array's vrefn half to vrefp, dn its vrefp half to vrefn
* The negative array takes up and dn swapped
* The controller's wires see only the first inverter of each pair, so every bit's edge is
* set here and not by the route's load.
.subckt cdac_drivers up dn botpa botpb botna botnb vrefp vrefn vdd vss wn=0.42 wp=0.42 wbn=0.75 wbp=1.5
XIU up upb vdd vss ctl_inv wn={wbn} wp={wbp}
XID dn dnb vdd vss ctl_inv wn={wbn} wp={wbp}
XIU2 upb upl vdd vss ctl_inv wn={wbn} wp={wbp}
XID2 dnb dnl vdd vss ctl_inv wn={wbn} wp={wbp}
XDPA dnl botpa vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDPB upb botpb vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDNA upl botna vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDNB dnb botnb vrefp vrefn vss ref_driver wn={wn} wp={wp}
.ends cdac_drivers

* Both arrays, 256 half-LSB units a side
* While tracking, the A halves sit on vrefp and the B halves on vrefn
.subckt cdac topp topn up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 vrefp vrefn vdd vss

* bit 6, 64 LSB
* local inverters sized for two 22 um driver gates, about 80 fF
XD6 up6 dn6 pa6 pb6 na6 nb6 vrp vrn vdd vss cdac_drivers wn=8 wp=21 wbn=2.6 wbp=5.2
XCpa6 topp pa6 mim_x64
XCpb6 topp pb6 mim_x64
XCna6 topn na6 mim_x64
XCnb6 topn nb6 mim_x64

* bit 5, 32 LSB
XD5 up5 dn5 pa5 pb5 na5 nb5 vrp vrn vdd vss cdac_drivers wn=4 wp=10.5 wbn=1.3 wbp=2.6
XCpa5 topp pa5 mim_x32
XCpb5 topp pb5 mim_x32
XCna5 topn na5 mim_x32
XCnb5 topn nb5 mim_x32

* bit 4, 16 LSB
XD4 up4 dn4 pa4 pb4 na4 nb4 vrp vrn vdd vss cdac_drivers wn=2 wp=5.2
XCpa4 topp pa4 mim_x16
XCpb4 topp pb4 mim_x16
XCna4 topn na4 mim_x16
XCnb4 topn nb4 mim_x16

* bit 3, 8 LSB
XD3 up3 dn3 pa3 pb3 na3 nb3 vrp vrn vdd vss cdac_drivers wn=1 wp=2.6
XCpa3 topp pa3 mim_x8
XCpb3 topp pb3 mim_x8
XCna3 topn na3 mim_x8
XCnb3 topn nb3 mim_x8

* bit 2, 4 LSB
XD2 up2 dn2 pa2 pb2 na2 nb2 vrp vrn vdd vss cdac_drivers wn=0.55 wp=1.3
XCpa2 topp pa2 mim_x4
XCpb2 topp pb2 mim_x4
XCna2 topn na2 mim_x4
XCnb2 topn nb2 mim_x4

* bit 1, 2 LSB
XD1 up1 dn1 pa1 pb1 na1 nb1 vrp vrn vdd vss cdac_drivers wn=0.55 wp=0.65
XCpa1 topp pa1 mim_x2
XCpb1 topp pb1 mim_x2
XCna1 topn na1 mim_x2
XCnb1 topn nb1 mim_x2

* bit 0, 1 LSB
XD0 up0 dn0 pa0 pb0 na0 nb0 vrp vrn vdd vss cdac_drivers wn=0.55 wp=0.55
XCpa0 topp pa0 mim_x1
XCpb0 topp pb0 mim_x1
XCna0 topn na0 mim_x1
XCnb0 topn nb0 mim_x1

* dummy LSB, halves held on their references
XDPAD vss pad vrp vrn vss ref_driver
XDPBD vdd pbd vrp vrn vss ref_driver
XDNAD vss nad vrp vrn vss ref_driver
XDNBD vdd nbd vrp vrn vss ref_driver
XCPAD topp pad mim_x1
XCPBD topp pbd mim_x1
XCNAD topn nad mim_x1
XCNBD topn nbd mim_x1

* Reference filter, 20 ohm into 40 pF a rail
* The first move draws about 0.24 pC, a 6 mV droop that recovers with a 0.8 ns time constant.
* With the other channel's filter in parallel the 20 ohm also damps a 2 nH bond wire.
XRFP vrefp vrp sky130_fd_pr__res_generic_po w=4.8 l=2
XRFN vrefn vrn sky130_fd_pr__res_generic_po w=4.8 l=2
* NMOS on vrp inverts at 1.3 V
XDCP vss vrp vss vss sky130_fd_pr__nfet_01v8 w=2700 l=2 nf=450 ad=391.5 as=392.4 pd=2830 ps=2836
* PMOS accumulates with its well at vss and 0.5 V on the gate, so vrn sees no supply noise
XDCN vss vrn vss vss sky130_fd_pr__pfet_01v8 w=2700 l=2 nf=450 ad=391.5 as=392.4 pd=2830 ps=2836

* top-plate routing across the array, 10 fF estimated
CWP topp vss 10f
CWN topn vss 10f
.ends cdac
