* Bootstrapped sampling switch pair

* One side: switch and its bootstrap
* trk high tracks, trkb is its complement
.subckt bootstrap_side vin vout trk trkb vdd vss
* main switch, 120 ohm at ss_cold with vin 1.3 V
* inner drains on the top plate keep its junction small
XMS vout g vin vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* bootstrap capacitor, 10x the switch gate load
XCB cbp cbn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* discharge bottom plate in hold, and hold it at the start of track until MN3 conducts
* 12 um, so that its gate steadies rel against the inverter's own edges
XMN1 cbn rel vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* release the bottom plate once g has risen
* midb follows g up to a threshold below vdd, so MN1 holds cbn until MN3 conducts and it never floats
* MNR is wide because midb rises only to about 0.85 V at ss_cold, against MPR's pull
XMNR rel midb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR rel midb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode from trkb, which raises rel as soon as the sample is taken
* The bottom plate falls with the top plate once MN3 turns off, and if rel were still low its fall
* would kick rel below ground through MN1.
XMND trkb trkb rel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* recharge top plate in hold, off once g rises above vdd
* wide, so it holds the top plate at vdd while g takes its first charge
XMP1 cbp g vdd cbp sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top plate onto the switch gate in track
* narrow, so g charges slowly enough for MP1 and MN3 to hold both plates
XMPT g pg cbp cbp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input onto the bottom plate, gate bootstrapped
* wide, so the bottom plate follows the input as soon as g passes a threshold
XMN3 vin g cbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hold pg one vdd below cbp while tracking
XMN4 pg g cbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up pull of pg before g rises
XMN5 pg trk cbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pg to vdd in hold keeps MPT off
XMP2 pg trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate discharge stack, three high
* MNPA's gate on cbp and MNPB's on vdd share the 2.9 V of a boosted gate in track
XMNPA g cbp mida vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNPB mida vdd midb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOFF midb trkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load on pg, 9 fF
* pg sits a full vdd above g in hold, so the trk edge's kick through MN5 and MP2
* is kept small by this load and by their minimum widths
XCPG pg vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends bootstrap_side

* Differential pair, one bootstrap per side
.subckt bootstrap_switch inp inn outp outn trk trkb vdd vss
XP inp outp trk trkb vdd vss bootstrap_side
XN inn outn trk trkb vdd vss bootstrap_side
.ends bootstrap_switch
