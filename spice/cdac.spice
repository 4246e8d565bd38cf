* Split-capacitor differential DAC

* Half-LSB unit, 9.2 fF nominal
* 2 um square keeps the array near 2.4 pF a side
.subckt mim_x1 top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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
* Widths scale with the half's units for equal settling
.subckt ref_driver in out vrefp vrefn vss wn=0.42 wp=0.42
XMP out in vrefp vrefp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ref_driver

* Logic inverter on vdd
.subckt ctl_inv in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends ctl_inv

* Drivers of one bit, both arrays
* up moves the positive array's vrefn half to vrefp, dn its vrefp half to vrefn
* The negative array takes up and dn swapped
.subckt cdac_drivers up dn botpa botpb botna botnb vrefp vrefn vdd vss wn=0.42 wp=0.42
XIU up upb vdd vss ctl_inv
XID dn dnb vdd vss ctl_inv
XDPA dn botpa vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDPB upb botpb vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDNA up botna vrefp vrefn vss ref_driver wn={wn} wp={wp}
XDNB dnb botnb vrefp vrefn vss ref_driver wn={wn} wp={wp}
.ends cdac_drivers

* Both arrays, 256 half-LSB units a side
* While tracking, the A halves sit on vrefp and the B halves on vrefn
.subckt cdac topp topn up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 vrefp vrefn vdd vss

* bit 6, 64 LSB
XD6 up6 dn6 pa6 pb6 na6 nb6 vrefp vrefn vdd vss cdac_drivers wn=6 wp=16
XCpa6 topp pa6 mim_x64
XCpb6 topp pb6 mim_x64
XCna6 topn na6 mim_x64
XCnb6 topn nb6 mim_x64

* bit 5, 32 LSB
XD5 up5 dn5 pa5 pb5 na5 nb5 vrefp vrefn vdd vss cdac_drivers wn=3 wp=8
XCpa5 topp pa5 mim_x32
XCpb5 topp pb5 mim_x32
XCna5 topn na5 mim_x32
XCnb5 topn nb5 mim_x32

* bit 4, 16 LSB
XD4 up4 dn4 pa4 pb4 na4 nb4 vrefp vrefn vdd vss cdac_drivers wn=1.5 wp=4
XCpa4 topp pa4 mim_x16
XCpb4 topp pb4 mim_x16
XCna4 topn na4 mim_x16
XCnb4 topn nb4 mim_x16

* bit 3, 8 LSB
XD3 up3 dn3 pa3 pb3 na3 nb3 vrefp vrefn vdd vss cdac_drivers wn=0.75 wp=2
XCpa3 topp pa3 mim_x8
XCpb3 topp pb3 mim_x8
XCna3 topn na3 mim_x8
XCnb3 topn nb3 mim_x8

* bit 2, 4 LSB
XD2 up2 dn2 pa2 pb2 na2 nb2 vrefp vrefn vdd vss cdac_drivers wn=0.42 wp=1
XCpa2 topp pa2 mim_x4
XCpb2 topp pb2 mim_x4
XCna2 topn na2 mim_x4
XCnb2 topn nb2 mim_x4

* bit 1, 2 LSB
XD1 up1 dn1 pa1 pb1 na1 nb1 vrefp vrefn vdd vss cdac_drivers wn=0.42 wp=0.5
XCpa1 topp pa1 mim_x2
XCpb1 topp pb1 mim_x2
XCna1 topn na1 mim_x2
XCnb1 topn nb1 mim_x2

* bit 0, 1 LSB
XD0 up0 dn0 pa0 pb0 na0 nb0 vrefp vrefn vdd vss cdac_drivers wn=0.42 wp=0.42
XCpa0 topp pa0 mim_x1
XCpb0 topp pb0 mim_x1
XCna0 topn na0 mim_x1
XCnb0 topn nb0 mim_x1

* dummy LSB, halves held on their references
XDPAD vss pad vrefp vrefn vss ref_driver
XDPBD vdd pbd vrefp vrefn vss ref_driver
XDNAD vss nad vrefp vrefn vss ref_driver
XDNBD vdd nbd vrefp vrefn vss ref_driver
XCPAD topp pad mim_x1
XCPBD topp pbd mim_x1
XCNAD topn nad mim_x1
XCNBD topn nbd mim_x1

* reference decoupling, about 3 pF a rail
* NMOS on vrefp and PMOS on vrefn keep both channels inverted
XDCP vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28
XDCN vdd vrefn vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28

* top-plate routing across the array, 10 fF estimated
CWP topp vss 10f
CWN topn vss 10f
.ends cdac
