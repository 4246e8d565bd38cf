* Sampler tracking bandwidth and bootstrap stress

* supplies and references, 10 ohm reference buffer outputs
VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* input: 20 mV steps at 0.5, 0.9 and 1.3 V, one per frame, 50 ohm per side
* levels change by slow ramps in hold
* each step comes 3 ns into a 12.5 ns track phase
VINP inp_src 0 pwl(0 0.49 65n 0.49 65.05n 0.51 85n 0.51 110n 0.89 127.5n 0.89 127.55n 0.91 145n 0.91 170n 1.29 190n 1.29 190.05n 1.31)
VINN inn_src 0 pwl(0 1.31 65n 1.31 65.05n 1.29 85n 1.29 110n 0.91 127.5n 0.91 127.55n 0.89 145n 0.89 170n 0.51 190n 0.51 190.05n 0.49)
RSP inp_src inp 50
RSN inn_src inn 50

* track windows 62 to 74.5, 124.5 to 137, 187 to 199.5 ns
* 200 ohm stands for the clock buffer's output stage
VTRK trk_src 0 pulse(0 {vdd} 62n {t_edge} {t_edge} 12.5n 62.5n)
VTRKB trkb_src 0 pulse({vdd} 0 62n {t_edge} {t_edge} 12.5n 62.5n)
RTRK trk_src trk 200
RTRKB trkb_src trkb 200

XDUT inp inn topp topn trk trkb vdd 0 bootstrap_switch

* DAC in its tracking state, controls low through the controller's output resistance
VCTL ctl_src 0 0
RCTL ctl_src ctl 500
XDAC topp topn ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0 cdac

* comparator inputs on the top plates, strobe idle
VSTB strobe 0 0
XCMP topp topn strobe cmpp cmpn vdd 0 comparator
CLP cmpp 0 12f
CLN cmpn 0 12f

.save v(topp) v(topn) v(inp) v(inn) v(inp_src) v(inn_src) v(xdut.xp.g) v(xdut.xp.cbp) v(xdut.xp.cbn) v(xdut.xp.pg) v(xdut.xp.mida) v(xdut.xp.midb) v(xdut.xn.g) v(xdut.xn.cbp) v(xdut.xn.cbn) v(xdut.xn.pg) v(xdut.xn.mida) v(xdut.xn.midb) v(vdd) i(VDD)
.tran 5p 200n

.control
run

* settling after each step, for the post script
set wr_singlescale
set wr_vecnames
wrdata sampler.dat v(topp) v(topn) v(inp_src) v(inn_src)

* stress across the bootstrap devices, both sides
let gp = v(xdut.xp.g)
let gn = v(xdut.xn.g)
let gs_switch = vecmax(gp - v(inp))
let gs_switch_n = vecmax(gn - v(inn))
let gs_top = vecmax(v(xdut.xp.cbp) - v(xdut.xp.pg))
let gs_top_n = vecmax(v(xdut.xn.cbp) - v(xdut.xn.pg))
let gs_in = vecmax(gp - v(xdut.xp.cbn))
let gs_in_n = vecmax(gn - v(xdut.xn.cbn))
let gs_charge = vecmax(v(xdut.xp.cbp) - gp)
let gs_charge_n = vecmax(v(xdut.xn.cbp) - gn)
compose gs_all values gs_switch gs_switch_n gs_top gs_top_n gs_in gs_in_n gs_charge gs_charge_n
let gate_stress_max_v = vecmax(gs_all)
let ds_protect = vecmax(gp - v(xdut.xp.mida))
let ds_protect_n = vecmax(gn - v(xdut.xn.mida))
let ds_mid = vecmax(v(xdut.xp.mida) - v(xdut.xp.midb))
let ds_mid_n = vecmax(v(xdut.xn.mida) - v(xdut.xn.midb))
let ds_off = vecmax(v(xdut.xp.midb))
let ds_off_n = vecmax(v(xdut.xn.midb))
let ds_charge = vecmax(v(xdut.xp.cbp) - v(vdd))
let ds_charge_n = vecmax(v(xdut.xn.cbp) - v(vdd))
let ds_top = vecmax(v(xdut.xp.cbp) - gp)
let ds_top_n = vecmax(v(xdut.xn.cbp) - gn)
let ds_cap = vecmax(v(xdut.xp.cbp) - v(xdut.xp.cbn))
let ds_cap_n = vecmax(v(xdut.xn.cbp) - v(xdut.xn.cbn))
compose ds_all values ds_protect ds_protect_n ds_mid ds_mid_n ds_off ds_off_n ds_mid ds_mid_n ds_off ds_off_n ds_charge ds_charge_n ds_top ds_top_n ds_cap ds_cap_n
let drain_stress_max_v = vecmax(ds_all)
print gate_stress_max_v drain_stress_max_v
.endc
.end
