* Sampling-clock delay line

* Switched MOS capacitor, one LSB
* The switch passes at most vdd less its threshold and the capacitor inverts only above its own,
* so a slow corner sees a smaller share of the swing and the LSB spreads less than the inverters do.
.subckt delay_line_unit node ctl vss
* minimum switch
XMS node ctl cap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* capacitor area sets the LSB against the stage drive
* minimum length, because at sf_cold (1.62 V, -40 C) a 0.3 um capacitor took the largest step over 5 ps
XMC vss cap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends delay_line_unit

* Dummy unit at a row end, every terminal on vss
.subckt delay_line_dummy vss
XMS vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends delay_line_dummy

* Inverter stage
.subckt delay_line_inv in out vdd vss wn=1 wp=2
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends delay_line_inv

.subckt delay_line in out t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 vdd vss

* Eight stages, loads on the taps that rise when in falls
* wp sets the LSB on the loaded taps, wn only the track edge
XI1 in tap1 vdd vss delay_line_inv wn=1 wp=3.5
XI2 tap1 mid2 vdd vss delay_line_inv wn=1.5 wp=1.5
XI3 mid2 tap3 vdd vss delay_line_inv wn=1 wp=3.5
XI4 tap3 mid4 vdd vss delay_line_inv wn=1.5 wp=1.5
XI5 mid4 tap5 vdd vss delay_line_inv wn=1 wp=3.5
XI6 tap5 mid6 vdd vss delay_line_inv wn=1.5 wp=1.5
XI7 mid6 tap7 vdd vss delay_line_inv wn=1 wp=3.5
XI8 tap7 out vdd vss delay_line_inv wn=1.5 wp=1.5

* Units, 32 places on each tap
* Every segment puts four units on each tap, and the bits are spread the same way,
* so the taps fill evenly with code and their edges stay alike.
* segment t0
XT0A0 tap1 t0 vss delay_line_unit
XT0A1 tap1 t0 vss delay_line_unit
XT0A2 tap1 t0 vss delay_line_unit
XT0A3 tap1 t0 vss delay_line_unit
XT0B0 tap3 t0 vss delay_line_unit
XT0B1 tap3 t0 vss delay_line_unit
XT0B2 tap3 t0 vss delay_line_unit
XT0B3 tap3 t0 vss delay_line_unit
XT0C0 tap5 t0 vss delay_line_unit
XT0C1 tap5 t0 vss delay_line_unit
XT0C2 tap5 t0 vss delay_line_unit
XT0C3 tap5 t0 vss delay_line_unit
XT0D0 tap7 t0 vss delay_line_unit
XT0D1 tap7 t0 vss delay_line_unit
XT0D2 tap7 t0 vss delay_line_unit
XT0D3 tap7 t0 vss delay_line_unit

* segment t1
XT1A0 tap1 t1 vss delay_line_unit
XT1A1 tap1 t1 vss delay_line_unit
XT1A2 tap1 t1 vss delay_line_unit
XT1A3 tap1 t1 vss delay_line_unit
XT1B0 tap3 t1 vss delay_line_unit
XT1B1 tap3 t1 vss delay_line_unit
XT1B2 tap3 t1 vss delay_line_unit
XT1B3 tap3 t1 vss delay_line_unit
XT1C0 tap5 t1 vss delay_line_unit
XT1C1 tap5 t1 vss delay_line_unit
XT1C2 tap5 t1 vss delay_line_unit
XT1C3 tap5 t1 vss delay_line_unit
XT1D0 tap7 t1 vss delay_line_unit
XT1D1 tap7 t1 vss delay_line_unit
XT1D2 tap7 t1 vss delay_line_unit
XT1D3 tap7 t1 vss delay_line_unit

* segment t2
XT2A0 tap1 t2 vss delay_line_unit
XT2A1 tap1 t2 vss delay_line_unit
XT2A2 tap1 t2 vss delay_line_unit
XT2A3 tap1 t2 vss delay_line_unit
XT2B0 tap3 t2 vss delay_line_unit
XT2B1 tap3 t2 vss delay_line_unit
XT2B2 tap3 t2 vss delay_line_unit
XT2B3 tap3 t2 vss delay_line_unit
XT2C0 tap5 t2 vss delay_line_unit
XT2C1 tap5 t2 vss delay_line_unit
XT2C2 tap5 t2 vss delay_line_unit
XT2C3 tap5 t2 vss delay_line_unit
XT2D0 tap7 t2 vss delay_line_unit
XT2D1 tap7 t2 vss delay_line_unit
XT2D2 tap7 t2 vss delay_line_unit
XT2D3 tap7 t2 vss delay_line_unit

* segment t3
XT3A0 tap1 t3 vss delay_line_unit
XT3A1 tap1 t3 vss delay_line_unit
XT3A2 tap1 t3 vss delay_line_unit
XT3A3 tap1 t3 vss delay_line_unit
XT3B0 tap3 t3 vss delay_line_unit
XT3B1 tap3 t3 vss delay_line_unit
XT3B2 tap3 t3 vss delay_line_unit
XT3B3 tap3 t3 vss delay_line_unit
XT3C0 tap5 t3 vss delay_line_unit
XT3C1 tap5 t3 vss delay_line_unit
XT3C2 tap5 t3 vss delay_line_unit
XT3C3 tap5 t3 vss delay_line_unit
XT3D0 tap7 t3 vss delay_line_unit
XT3D1 tap7 t3 vss delay_line_unit
XT3D2 tap7 t3 vss delay_line_unit
XT3D3 tap7 t3 vss delay_line_unit

* segment t4
XT4A0 tap1 t4 vss delay_line_unit
XT4A1 tap1 t4 vss delay_line_unit
XT4A2 tap1 t4 vss delay_line_unit
XT4A3 tap1 t4 vss delay_line_unit
XT4B0 tap3 t4 vss delay_line_unit
XT4B1 tap3 t4 vss delay_line_unit
XT4B2 tap3 t4 vss delay_line_unit
XT4B3 tap3 t4 vss delay_line_unit
XT4C0 tap5 t4 vss delay_line_unit
XT4C1 tap5 t4 vss delay_line_unit
XT4C2 tap5 t4 vss delay_line_unit
XT4C3 tap5 t4 vss delay_line_unit
XT4D0 tap7 t4 vss delay_line_unit
XT4D1 tap7 t4 vss delay_line_unit
XT4D2 tap7 t4 vss delay_line_unit
XT4D3 tap7 t4 vss delay_line_unit

* segment t5
XT5A0 tap1 t5 vss delay_line_unit
XT5A1 tap1 t5 vss delay_line_unit
XT5A2 tap1 t5 vss delay_line_unit
XT5A3 tap1 t5 vss delay_line_unit
XT5B0 tap3 t5 vss delay_line_unit
XT5B1 tap3 t5 vss delay_line_unit
XT5B2 tap3 t5 vss delay_line_unit
XT5B3 tap3 t5 vss delay_line_unit
XT5C0 tap5 t5 vss delay_line_unit
XT5C1 tap5 t5 vss delay_line_unit
XT5C2 tap5 t5 vss delay_line_unit
XT5C3 tap5 t5 vss delay_line_unit
XT5D0 tap7 t5 vss delay_line_unit
XT5D1 tap7 t5 vss delay_line_unit
XT5D2 tap7 t5 vss delay_line_unit
XT5D3 tap7 t5 vss delay_line_unit

* segment t6
XT6A0 tap1 t6 vss delay_line_unit
XT6A1 tap1 t6 vss delay_line_unit
XT6A2 tap1 t6 vss delay_line_unit
XT6A3 tap1 t6 vss delay_line_unit
XT6B0 tap3 t6 vss delay_line_unit
XT6B1 tap3 t6 vss delay_line_unit
XT6B2 tap3 t6 vss delay_line_unit
XT6B3 tap3 t6 vss delay_line_unit
XT6C0 tap5 t6 vss delay_line_unit
XT6C1 tap5 t6 vss delay_line_unit
XT6C2 tap5 t6 vss delay_line_unit
XT6C3 tap5 t6 vss delay_line_unit
XT6D0 tap7 t6 vss delay_line_unit
XT6D1 tap7 t6 vss delay_line_unit
XT6D2 tap7 t6 vss delay_line_unit
XT6D3 tap7 t6 vss delay_line_unit

* binary bits
XB0A0 tap1 b0 vss delay_line_unit
XB1B0 tap3 b1 vss delay_line_unit
XB1C0 tap5 b1 vss delay_line_unit
XB2A0 tap1 b2 vss delay_line_unit
XB2B0 tap3 b2 vss delay_line_unit
XB2C0 tap5 b2 vss delay_line_unit
XB2D0 tap7 b2 vss delay_line_unit
XB3A0 tap1 b3 vss delay_line_unit
XB3A1 tap1 b3 vss delay_line_unit
XB3B0 tap3 b3 vss delay_line_unit
XB3B1 tap3 b3 vss delay_line_unit
XB3C0 tap5 b3 vss delay_line_unit
XB3C1 tap5 b3 vss delay_line_unit
XB3D0 tap7 b3 vss delay_line_unit
XB3D1 tap7 b3 vss delay_line_unit

* dummy unit keeps tap7 at 32 positions
XDUMMY tap7 vss vss delay_line_unit

* drawn row-end dummies, two on each tap's row
XEND1A vss delay_line_dummy
XEND1B vss delay_line_dummy
XEND3A vss delay_line_dummy
XEND3B vss delay_line_dummy
XEND5A vss delay_line_dummy
XEND5B vss delay_line_dummy
XEND7A vss delay_line_dummy
XEND7B vss delay_line_dummy

.ends delay_line
