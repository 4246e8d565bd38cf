* Sampler tracking bandwidth and bootstrap stress

* Bench timing
* Ten-cycle frame. Track is requested in cycles 1 and 2, so the retimed track is high in
* cycles 2 and 3 and opens at the rise that starts cycle 4.
.param tper = 6.25n
.param frame = {10*tper}
.param tstart = 1n
.param rdrv = 300

* Supplies and references, 10 ohm reference buffer outputs
VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Clock and controller outputs, t_logic after a rising edge
VCLK clk_src 0 pulse(0 {vdd} {tstart} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
RCLK clk_src clk 100
VREQ req_src 0 pulse(0 {vdd} {tstart + tper + t_logic} {t_edge} {t_edge} {2*tper - t_edge} {frame})
RREQ req_src trk_req {rdrv}
VSEN sen_src 0 0
RSEN sen_src strobe_en {rdrv}

* Input steps
* track windows start at 13.5, 76 and 138.5 ns, and each 20 mV step comes 5 ns later
* levels of 0.5, 0.9 and 1.3 V change by slow ramps in hold, 50 ohm per side
* each step goes the way that the top plate moved at the start of track, so a slow switch
* is still short of the level when it steps and can always be timed
VINP inp_src 0 pwl(0 0.51 18.5n 0.51 18.55n 0.49 35n 0.49 60n 0.89 81n 0.89 81.05n 0.91 97.5n 0.91 122.5n 1.29 143.5n 1.29 143.55n 1.31)
VINN inn_src 0 pwl(0 1.29 18.5n 1.29 18.55n 1.31 35n 1.31 60n 0.91 81n 0.91 81.05n 0.89 97.5n 0.89 122.5n 0.51 143.5n 0.51 143.55n 0.49)
RSP inp_src inp 50
RSN inn_src inn 50

* Clock buffer with no delay line
XCLK clk trk_req strobe_en dl dl trk trkb strobe vdd 0 clock_buffer

XDUT inp inn topp topn trk trkb vdd 0 bootstrap_switch

* DAC in its tracking state, controls low through the controller's output resistance
VCTL ctl_src 0 0
RCTL ctl_src ctl 500
XDAC topp topn ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0 cdac

* Comparator on the top plates, strobe held off by strobe enable
XCMP topp topn strobe cmpp cmpn vdd 0 comparator
CLP cmpp 0 12f
CLN cmpn 0 12f

* Start as after a conversion
* the retiming flop's slave latch has two operating points, so it is set to track off
* the floating top plates are set to the common mode that the last conversion leaves
.ic v(xclk.slaveb)=0 v(topp)={vcm} v(topn)={vcm}

.options klu
.save v(topp) v(topn) v(inp) v(inn) v(inp_src) v(inn_src) v(trk) v(trkb) v(vdd)
.save v(xdut.xp.g) v(xdut.xp.cbp) v(xdut.xp.cbn) v(xdut.xp.pg) v(xdut.xp.mida) v(xdut.xp.midb) v(xdut.xp.rel)
.save v(xdut.xn.g) v(xdut.xn.cbp) v(xdut.xn.cbn) v(xdut.xn.pg) v(xdut.xn.mida) v(xdut.xn.midb) v(xdut.xn.rel)
* Keep a 20 ps largest step
* A 5 ps step cost 3.3 times the CPU time for 0.1 mV of stress and 0.1 MHz of bandwidth at tt.
.tran 20p 153n

.control
run

* Write the settling after each step, for the post script
set wr_singlescale
set wr_vecnames
wrdata sampler.dat v(topp) v(topn) v(inp_src) v(inn_src) v(trk)

* Terminal voltages of every MOS of the switch and its bootstrap, both halves, over the whole run
* Each device's gate-to-source, gate-to-drain and drain-to-source voltage is held against vdd.
* The inner nets are named in full, so that they keep their names in an extracted switch.
let g_p = v(xdut.xp.g)
let cbp_p = v(xdut.xp.cbp)
let cbn_p = v(xdut.xp.cbn)
let pg_p = v(xdut.xp.pg)
let mida_p = v(xdut.xp.mida)
let midb_p = v(xdut.xp.midb)
let rel_p = v(xdut.xp.rel)
let g_n = v(xdut.xn.g)
let cbp_n = v(xdut.xn.cbp)
let cbn_n = v(xdut.xn.cbn)
let pg_n = v(xdut.xn.pg)
let mida_n = v(xdut.xn.mida)
let midb_n = v(xdut.xn.midb)
let rel_n = v(xdut.xn.rel)
let supply = v(vdd)
let on = v(trk)
let off = v(trkb)
let mos_stress_max_v = 0
let cap_voltage_max_v = 0
let junction_voltage_max_v = 0
foreach side p n
  let vin = v(in{$side})
  let vout = v(top{$side})
  let g = g_{$side}
  let cbp = cbp_{$side}
  let cbn = cbn_{$side}
  let pg = pg_{$side}
  let mida = mida_{$side}
  let midb = midb_{$side}
  let rel = rel_{$side}

  * Gate-to-source, gate-to-drain and drain-to-source of each MOS
  compose ms values vecmax(abs(g-vin)) vecmax(abs(g-vout)) vecmax(abs(vout-vin))
  compose mn1 values vecmax(abs(rel)) vecmax(abs(rel-cbn)) vecmax(abs(cbn))
  compose mnr values vecmax(abs(midb)) vecmax(abs(midb-rel)) vecmax(abs(rel))
  compose mpr values vecmax(abs(midb-supply)) vecmax(abs(midb-rel)) vecmax(abs(rel-supply))
  * MND's gate and drain are both trkb
  compose mnd values vecmax(abs(off-rel))
  compose mp1 values vecmax(abs(g-supply)) vecmax(abs(g-cbp)) vecmax(abs(cbp-supply))
  compose mpt values vecmax(abs(pg-cbp)) vecmax(abs(pg-g)) vecmax(abs(g-cbp))
  compose mn3 values vecmax(abs(g-cbn)) vecmax(abs(g-vin)) vecmax(abs(vin-cbn))
  compose mn4 values vecmax(abs(g-cbn)) vecmax(abs(g-pg)) vecmax(abs(pg-cbn))
  compose mn5 values vecmax(abs(on-cbn)) vecmax(abs(on-pg)) vecmax(abs(pg-cbn))
  compose mp2 values vecmax(abs(on-supply)) vecmax(abs(on-pg)) vecmax(abs(pg-supply))
  compose mnpa values vecmax(abs(cbp-mida)) vecmax(abs(cbp-g)) vecmax(abs(g-mida))
  compose mnpb values vecmax(abs(supply-midb)) vecmax(abs(supply-mida)) vecmax(abs(mida-midb))
  compose mnoff values vecmax(abs(off)) vecmax(abs(off-midb)) vecmax(abs(midb))
  foreach device ms mn1 mnr mpr mnd mp1 mpt mn3 mn4 mn5 mp2 mnpa mnpb mnoff
    let largest = vecmax({$device})
    echo "sampler: side $side, $device, largest terminal voltage $&largest V"
    compose mos_list values mos_stress_max_v largest
    let mos_stress_max_v = vecmax(mos_list)
  end

  * Bootstrap and pg capacitors, plate to plate
  * cap_mim_m3_1 is rated 0 to 5.0 V between its plates (SkyWater PDK documentation, MiM capacitor).
  compose cap_list values cap_voltage_max_v vecmax(abs(cbp-cbn)) vecmax(abs(pg))
  let cap_voltage_max_v = vecmax(cap_list)

  * Diffusions to their bulk or well, and the wells to the substrate
  * Held against the 5.0 V of the diffusion junctions (SkyWater PDK documentation, Diodes,
  * diode_pw2nd_05v5 and diode_pd2nw_05v5). The boosted gate's diffusion on MNPA and the
  * top plate's well reach vin + vdd above the substrate.
  compose junction_list values junction_voltage_max_v vecmax(abs(vin)) vecmax(abs(vout)) vecmax(abs(cbn)) vecmax(abs(pg)) vecmax(abs(g)) vecmax(abs(mida)) vecmax(abs(midb)) vecmax(abs(rel)) vecmax(abs(off)) vecmax(abs(cbp-g)) vecmax(abs(cbp-supply)) vecmax(abs(supply-pg)) vecmax(abs(supply-rel)) vecmax(abs(cbp)) vecmax(abs(supply))
  let junction_voltage_max_v = vecmax(junction_list)
end

* Print the worst excess over vdd
let stress_excess_mv = (mos_stress_max_v - mean(v(vdd)))*1000
print mos_stress_max_v stress_excess_mv cap_voltage_max_v junction_voltage_max_v
.endc
.end
