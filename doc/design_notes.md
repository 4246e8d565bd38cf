# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named.

## Bootstrapped switch

**Gate-discharge device over-stressed.** With a single protection NMOS (gate at vdd) above the discharge device, the protection device's drain-to-source voltage reached 2.0 V at tt while tracking a 1.3 V input, because its source cannot rise above vdd less a threshold while the boosted gate sits near 2.9 V. The stack is now three high. The top device's gate is on the bootstrap capacitor's top plate, so its source follows the boosted gate, and the largest drain-to-source voltage in the stack fell to 1.30 V.

**Track-start transient above vdd.** At the start of track the capacitor's top plate is pushed about 20 mV above vdd while the switch gate dips about 30 mV below ground, so the top-plate PMOS sees 1.85 V for about 40 ps at tt (3% over vdd) and 2.01 V at both ff corners (2% over their 1.98 V). A faster bottom-plate discharge device lowered it from 1.88 V. It was measured with trk and trkb switching together from ideal sources, and the two entries below replace it.

**Tracking bandwidth short of its budget at ss.** A 12 um switch gave 171 MHz at ss_hot, which met the 160 MHz limit but not the 250 MHz budget. The switch resistance dominated the 0.9 ns time constant, so the switch was widened to 20 um with a 350 fF bootstrap capacitor, which gave 214 MHz at ss_hot. The DAC's bottom-plate drivers are in the tracking path too, and are the next place to look.

**Bottom plate dragged below ground by the clock buffer's non-overlap.** The track-start transient above was found with trk and trkb switching together from ideal sources. Driven from the clock buffer, trkb falls about 150 ps before trk rises, so the bottom plate floats when MPT first connects the top plate to the switch gate. Charging the gate from the floating capacitor pulled both plates down, the bottom plate to about -0.4 V and pg with it through MN5, so MN5 and MP2 saw 2.20 V at tt and 2.39 V at ff_cold, 0.38 to 0.41 V over vdd at all five corners (sampler testbench, schematic). MP1 was widened from 3 to 16 um, so it holds the top plate at vdd while the gate takes its first charge. MPT was narrowed from 4 to 1.5 um, so the gate charges more slowly, and MN3 was widened from 4 to 8 um, so the bottom plate follows the input once g passes a threshold. The narrower MPT left pg with less capacitance against the kick that the trk edge couples into it, and pg sits a full vdd above g in hold, so MN5 and MP2 went to minimum width and pg got a 9 fF MIM load to ground. The largest excess fell to 53 to 111 mV, and the tracking bandwidth is 229 MHz at ss_hot, its worst corner. The whole converter reads as before, 0.48 LSB after the fit at tt and 1.70 LSB at ss_cold, with its sampling edge 0.80 and 1.24 ns after clk (converter testbench, schematic).

**Excess left by the clock buffer's edges.** What remains (sampler testbench, schematic: 55 mV at tt, 111 mV at ss_cold, 53 mV at ss_hot, 61 mV at ff_cold, 59 mV at ff_hot) is set by the drive. The clock buffer's output inverters kick trkb about 55 mV above vdd as it starts to fall, and trk 110 mV below ground at ss_cold as it starts to rise. MN1 and MNOFF (gate on trkb, source on ground) and MP2 (gate on trk, source on vdd) see that kick whole. In hold, eight device pairs sit at exactly vdd (pg to g and cbp to g among them), so any edge coupling takes them over it, and no sizing meets the bootstrap_stress row. At tt and the ss corners the figure is the drive's own overshoot. At the ff corners the top plate bumps up at the rise of trk while g still sits about 30 mV below ground from the fall of trkb, which reaches 8 to 13 mV beyond the drive's overshoot. The row is open.

**Track-start edges and strap coupling.** Slowing both edges that start track in the clock buffer's last two stages (trkb falling, then trk rising) took the excess at ff_hot from 63 to 37 mV, but at ss_cold it rose to 71 mV. The weak pull-up of trk let the bottom plate's dip during the gate's first charge pull trk over vdd, so MN5 saw 1.69 V at 1.62 V (sampler testbench, extracted switch, schematic buffer). The same change delayed the start of track by at least 0.45 ns at ss_hot, so the core testbench's input step no longer fell 1 ns into channel 1's track window. The drawn switch also had 9.9 fF between its trk and trkb straps, which ran on neighbouring columns. The straps are now a column apart (8.0 fF), trkb falls through a 1 um NMOS, and trk is held low by a 6 um NMOS and pulled up by a 6 um PMOS. The excess is then 42.7 to 60.8 mV, worst at ss_cold (sampler testbench at all five corners, extracted switch, schematic buffer), and 38.3 to 60.7 mV once the buffer is extracted too (CI run of e0f23be). core_sampler_bandwidth is 176.1 MHz at ss_hot (clock core, extracted). No sizing brings the row to zero, because each edge couples into nodes that are held only through finite on-resistance.

**Stress probes lost in the extracted switch.** The sampler testbench built the inner net names of each side in a loop at run time (`v(xdut.x{$side}.g)`), which the sign-off cannot map to the extracted switch's net names, so the run stopped with an ngspice error. The testbench now names every inner net in full once and loops over copies.

**Stress row counted a capacitor and a junction.** The sampler testbench held cbp - cbn and pg against vdd along with the MOS terminal voltages, although the first is across a MIM capacitor and the second is a junction, and it listed pairs of nets rather than devices. It now takes, for every MOS of both halves of the switch and its bootstrap, the largest gate-to-source, gate-to-drain and drain-to-source voltage over the run, and stress_excess_mv is the largest of these less vdd. It logs each device's largest voltage, so the worst device can be read from the run log. The capacitors' plate voltages are printed as cap_voltage_max_v and the junctions (every diffusion to its bulk or well, and both wells to the substrate) as junction_voltage_max_v. Both are held against the 5.0 V that the SkyWater PDK documentation gives for cap_mim_m3_1 and for the diffusion diodes (diode_pw2nd_05v5, diode_pd2nw_05v5). In the final drawing they reach 1.82 V and 2.67 V at tt (a7_tt, extracted).

**Bottom plate floating at the start of track.** MN1 took its gate from trkb, so it let go of the bottom plate about 150 ps before trk rose and well before g passed MN3's threshold, and the bottom plate dipped about 90 mV below ground at ss_cold while the gate took its first charge (design review F4, schematic). MN1's gate is now rel, the output of a small inverter (MNR, MPR) on midb. midb follows g up through the discharge stack to a threshold below vdd, so rel falls only once g has risen and MN3 conducts, and the bottom plate is never left floating. midb reaches only about 0.85 V at ss_cold, so MNR must beat MPR by a wide margin. With MNR at 2 um the release came 1.5 to 2 ns into track at ss_hot, and the bottom plate's late charge, drawn from the input through MN3, pulled channel 1's negative input 15 mV low just before the core testbench's step, so the sampler script could not time it (a4_core_ss_hot, extracted). MNR is now 4 um. MN1 is 12 um, so that its gate steadies rel.

**rel kicked below ground at the end of track.** MPT cannot turn off at the end of track while the top plate sits more than a PMOS threshold above vdd, so the discharge stack empties the top plate along with g, and the bottom plate follows it down by up to 0.9 V once MN3 turns off. With rel still low, that fall pulled rel 108 mV below ground through MN1's gate-drain capacitance, against MPR's source on vdd (a3_ss_cold, extracted). A diode-connected NMOS (MND) from trkb now raises rel as soon as trkb rises, so MN1 holds the bottom plate from the moment the sample is taken.

**Track drivers sized for the buffer's own wiring.** The final track drivers (XIT2 at 6/6 um and XIB2 at 1/6 um) were sized for the 5 fF of trk wiring inside the clock buffer. In the drawn switch trk carries about 30 fF more and trkb 18 fF, and trkb's track ran beside trk and g: 8.7 fF from trkb to trk and 2.9 fF from trkb to each switch gate. With XIT2 at 1/1 um and XIB2 at 1.5/2 um and the inputs of both slowed, the fall of trkb coupled trk 96 mV below ground at tt (fin_tt, extracted). The sizes are now as below. trk is held low by a 6 um NMOS while trkb falls. Both edges that start track are slow, and trkb's rise, which takes the sample, stays fast. The NOR that makes trkbpre takes trk on its rail-side PMOS, so the fall of trkbpre no longer couples back into trk. With XIB2's PMOS at 2 um, trkb's rise, which takes the sample, took 645 ps from 10 to 90% at ss_cold against 167 ps before (a6_ss_cold and base_ss_cold, extracted), so that PMOS is back at 6 um (216 ps in a7_ss_cold). In the switch, trkb's column is now the outermost one, so its track lies next to the device row with the vss and vdd tracks between it and trk and g. That cut trkb to trk from 8.7 to 0.55 fF and trkb to g from 2.9 to 0.33 fF (build/layout/bootstrap_switch.pex.spice).

| Stage | Input | NMOS | PMOS | Reason |
|---|---|---|---|---|
| XNT | dlb, trkb | 0.84 um | 1 um | slow rise of trkpre, so trkmid falls slowly |
| XIT1 | trkpre | 0.42 um | 1 um | slow fall of trkmid, fast rise |
| XIT2 | trkmid | 6 um | 2 um | holds trk low while trkb falls, slow rise of trk |
| XIB1 | trkbpre | 1 um | 0.42 um | slow rise of trkbmid, fast fall |
| XIB2 | trkbmid | 0.7 um | 6 um | slow fall of trkb, fast rise for the sample |

**bootstrap_stress attempts after the review.** The three attempts below were each run with the sampler testbench at all five corners, with the switch and the clock buffer extracted. Attempt 1 released the bottom plate from g through the inverter on midb (MNR 2 um, MN1 6 um) and sized the track drivers at XIT2 1/1 um and XIB2 1.5/2 um, with slow inputs to both. The fall of trkb then coupled trk below ground through the straps, and the excess rose. Attempt 2 held trk with a 6 um NMOS, let trkb fall through a 0.7 um NMOS, widened MN1 to 12 um and added MND. trkb's pin then moved onto the switch's lower track, next to the switch gates' track, and the gate dipped about 55 mV below ground at tt while the top plate sat at vdd. Attempt 3 moved trkb to the outermost column, widened MNR to 4 um and kept XIB2's PMOS at 6 um for the sampling edge, and it is the drawn design. With that PMOS at 2 um the figures were the same within 0.1 mV (a6_CORNER). What remains is trk passing the rails by 31 to 37 mV, below ground as it starts to rise and above vdd while g takes its first charge with the bottom plate still held at ground (MP2 and MN5), and midb and g dipping about 30 mV below ground as trkb falls (MPR, MNPB and MP1). Each is a node held at a rail through a finite on-resistance while an edge couples into it, so the row stays open.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Runs |
|---|---|---|---|---|---|---|
| before the review, old testbench | 44.0 | 60.7 | 42.2 | 43.0 | 38.3 | signoff/pending, 2026-12-20 |
| 1 | 95.9 | 78.2 | 91.9 | 95.1 | 114.9 | fin_CORNER |
| 2 | 55.3 | 53.5 | 51.3 | 57.7 | 57.3 | a4_CORNER |
| 3 | 35.4 | 33.2 | 31.4 | 37.2 | 37.1 | a7_CORNER |

The figures are stress_excess_mv in mV over vdd. In attempt 3 the tracking bandwidth is 179.6 MHz at ss_hot in the sampler testbench and 178.4 MHz in the core testbench (a7_core_ss_hot, clock core extracted), 184.9 MHz at ss_cold (a7_core_ss_cold). The top plate's wiring is 7.29 fF against 6.98 fF before, with the switch's drain junction unchanged.

## Delay line and clock buffer

**Solver scatter read as non-monotonic codes.** With default transient tolerances the 128 sampling-edge delays scattered by 5 to 10 ps, which gave negative steps that the circuit does not have. The delay-line testbench runs with reltol 1e-4 and trtol 1, which brought the scatter to about 0.1 ps at about six times the run time (20 minutes a corner).

**Timestep too small at a clock breakpoint.** A maximum step below the print step stopped ngspice at a clock breakpoint. The maximum step is left equal to the print step.

**Strobe delay above the logic delay.** The first strobe chain of four long-channel inverters gave t_sd = 0.78 ns at tt, above the 0.75 ns t_logic, so strobe enable could have cut a strobe short. Two inverters give 0.45 ns at tt. At ss_cold t_sd is 0.70 ns against the planned 1.0 ns, which leaves about 2.1 ns of DAC settling instead of 2.4 ns.

**Strobe enable held the strobe delay below the logic delay.** strobe_en changes t_logic after a rising edge. Gated straight into the strobe NAND, it would cut the last strobe of a conversion short and pass a runt strobe ahead of the first whenever t_sd exceeded t_logic, so t_sd had been held to 0.70 ns at ss_cold. That left about 2.0 ns for the DAC and preamplifier, and the converter testbench at ss_cold read 63 for code 66 and 192 for code 189 (1.70 LSB after the fit). Strobe enable now passes through a latch that is transparent only while the delayed clock is low, so it reaches the NAND only between strobes. With four 0.55 um inverters, t_sd is 0.91 ns at tt, 1.36 ns at ss_cold and ss_hot, 0.62 ns at ff_cold and 0.71 ns at ff_hot (comparator testbench, schematic). The settling window at ss_cold is then 2.6 ns, and the decision window is at least 1.66 ns at every corner. The last strobe keeps its full width of 3.15 to 3.18 ns at every corner. With this change alone, the converter testbench at ss_cold read 65 for code 66 and 190 for code 189, and 0.60 LSB after the fit (schematic).

**Strobe delay set by drawn wiring.** The strobe chain had been shortened to L = 0.35 um so that about 1.5 fF of drawn wiring a node gave the delay, which left the schematic buffer at 0.92 ns against 1.40 ns extracted at ss_cold, and wiring has no corner in the sign-off runs. The path is now five stages from clk, with the delay set by two loaded nodes. XSD0 buffers clk, and XSD1 drives sd1, which carries a 4/4 by 3.8 um MOS load. The NOR XSD2 charges sd2 through its two series PMOS into a 4/4 by 2.35 um MOS load and a 6.6 by 4.75 um MIM capacitor. XSDO and XSTO turn the slow edge of sd2 into the strobe. Strobe enable gates XSD2 while sd1 is low, and the latch is clocked from sd2 through XSDB and XSDD, so the output stages carry no latch wiring. The rising strobe crosses sd1 through an NMOS and sd2 through the series PMOS, and the falling strobe the other way round, so the strobe width stays within 3.13 to 3.26 ns at every corner. The comparator testbench gives the figures below (runs cmp_sch_CORNER with --schematic and cmp_ext_CORNER with the extracted buffer). Before the change, the extracted t_sd was 0.894 ns at tt, 1.408 ns at ss_cold and 0.680 ns at ff_hot. The figure at ss_cold was raised by 4.4% on purpose, for the comparator's margin (see below).

| Corner | t_sd, schematic | t_sd, extracted | Schematic short by | Strobe width, extracted | decision_ns, extracted |
|---|---|---|---|---|---|
| tt | 0.823 ns | 0.894 ns | 7.9% | 3.22 ns | 0.345 ns |
| ss_cold | 1.350 ns | 1.470 ns | 8.1% | 3.13 ns | 0.507 ns |
| ss_hot | 1.199 ns | 1.299 ns | 7.7% | 3.20 ns | 0.515 ns |
| ff_cold | 0.589 ns | 0.640 ns | 8.0% | 3.24 ns | 0.238 ns |
| ff_hot | 0.623 ns | 0.674 ns | 7.6% | 3.26 ns | 0.282 ns |

What the schematic still misses is mostly the wiring of the short nodes between the loads (sdc, sdo and the strobe carry 2.1 to 3.4 fF each) and 13 fF on sd2, which also carries the MIM plates and their landing. The strobe's 10 to 90% rise on the extracted buffer is about 70 ps at tt and 85 ps at ss_cold, against 118 and 157 ps before. The buffer grew 7.3 um at its strobe end (to 35.75 um), which moves its strobe pin from x = 25.56 to 29.01 um and strobe_en from 21.28 to 31.09 um. The clock core keeps its outline. XSD0 adds a 1.26/2.52 um gate to the clk pin, and ckb loses the 0.44 um2 gate of the old first stage. With the buffer, delay line and switch extracted, the converter testbench reads 3 LSB raw and 0.43 LSB after the fit at tt and 2 LSB and 0.70 LSB at ss_cold, with 8 strobes a conversion and the sampling edge 1.18 and 1.85 ns after clk (runs conv_tt and conv_ss_cold). The offset testbench draws the comparator's mismatch after the buffer's devices, so its samples changed with the device count. Sigma is now 1.71 mV over 30 samples at tt (run offset_tt, buffer extracted), against 2.46 mV before.

**MOS loads alone drifted from the controller's corners.** With MOS loads only, t_sd at ss_cold came out 1.48 to 1.53 times its tt value on the schematic, against 1.58 for the extracted buffer that the interface budget was built on. A MOS load loses capacitance where the node swings below the threshold, and more of the swing does so at ss_cold. The series PMOS of the NOR now carry the slow edge, and the MIM capacitor on sd2 adds a load that follows the cap corner (about 11% high at ss and low at ff). These were found with a deck of the clock buffer alone strobing one comparator (not kept in the project).

**Short nodes still dominated by wiring.** The first redraw with device loads drove the chain from ckb, kept a NOR with 6 um PMOS as the strobe gate and left the short nodes on small drivers. Extracted, t_sd was 1.005 ns at tt against 0.849 ns on the schematic (15.5%, same deck as above). The slow ckb edge delayed a strongly driven loaded stage by about 30 ps, and sdo and the strobe lost 26 to 31% of their stage delays to 2.2 and 3.3 fF of wiring. The path now starts from clk through its own inverter, the gating moved into the loaded NOR, the output is two plain inverters, and the short nodes are driven by 1.26 to 3 um NMOS. A 3 um MIM capacitor on sd1's bottom plate was also tried and dropped, because the plate added 3.4 fF of wiring to sd1 against 2.1 fF for a top plate.

**Comparator short of margin at ss_cold.** With t_sd at 1.422 ns at ss_cold, a copy of the buffer with its loads cut to give 1.210 ns (15% less, extracted) failed the comparator testbench: after the 64 LSB move the output never flipped (run margin_comparator_ss_cold). The converter testbench on the same copy still met its rows, with 2 LSB raw and 0.70 LSB after the fit (margin_converter_ss_cold). On the schematic buffer, the decision after the move took 0.704 ns at a t_sd of 1.210 ns, 0.587 ns at 1.248 ns and 0.554 ns at 1.279 ns (runs th0_cmp, th1_cmp and th2_cmp at ss_cold), so below about 1.21 ns at ss_cold the preamplifier has not recovered from the move at the strobe. The MIM share on sd2 was raised so that t_sd at ss_cold is 1.470 ns, 4.4% above the old figure, with tt and ff_hot where they were.

**Margin with t_sd cut by 15%.** A patched copy of the buffer under build/h/margin2 (schematic and layout alike) shortens the MOS loads to 2.9 and 1.78 um and the MIM capacitor to 5.82 by 4.18 um. Its configuration (build/h/margin2/invar_twin_margin.toml) is signoff/invar_twin.toml with the copy's schematic folder and layout for the buffer, and nothing in the project was switched. At ss_cold the copy gives t_sd = 1.242 ns, 15.5% below the buffer's 1.470 ns, and decides 1 mV after the 64 LSB move in 0.632 ns with whole 3.10 ns strobes (comparator testbench, run margin2_comparator_ss_cold, buffer extracted). The converter testbench on the same copy (margin2_converter_ss_cold, delay line, switch and buffer extracted) makes 8 strobes a conversion on both channels and reads a largest raw code error of 2 LSB and 0.70 LSB after the fit, against the 4 LSB and 1.25 LSB rows.

**LSB too large at sf_cold.** The unit capacitor (0.42 by 0.3 um) was sized at the locked corners, where the extracted line's largest step was 4.159 ps at ss_cold. At the crossed corner sf_cold the largest step was 5.01 ps against the 5 ps limit, with a range of 583.9 ps (crossed-dl2, extracted). A unit adds more delay there, with slow NMOS and fast PMOS at 1.62 V and -40 C, than at any locked corner. The capacitor is now drawn at minimum length (0.42 by 0.15 um), in the end dummies as well. A 0.25 um length was tried first and was not enough, because the switch's own channel and junctions carry most of the LSB at sf_cold. It cut the range there to 562.7 ps, but the largest step came out at 5.10 ps (delay_line testbench at sf_cold, extracted). A short sweep of codes 0, 1 and 127 on the extracted line at sf_cold gave a mean step of 4.60 ps with the 0.3 um capacitor, 4.00 ps at 0.15 um and 3.07 ps with no capacitor at all. With the 0.15 um capacitor the extracted line gives the figures below (delay_line testbench, one run a corner named dlsb_CORNER). The RC corners give exactly the figures of ss_cold and ff_cold, because the extracted line contains no resistor or capacitor device of the kit. The clock-skew mismatch run at tt gives 31.8 ps at three sigma of 10 samples (dlsb_skew, delay line and switch extracted).

| Corner | min_step_ps | max_step_ps | range_ps |
|---|---|---|---|
| tt | 2.243 | 2.928 | 327.4 |
| ss_cold | 2.840 | 3.796 | 424.9 |
| ss_hot | 2.616 | 3.441 | 383.3 |
| ff_cold | 1.846 | 2.387 | 274.9 |
| ff_hot | 1.982 | 2.415 | 281.2 |
| sf_cold | 3.630 | 4.546 | 516.8 |
| fs_cold | 1.932 | 2.678 | 288.4 |
| ff_hot_lowv | 2.387 | 3.029 | 335.5 |
| ss_cold_lowrc | 2.840 | 3.796 | 424.9 |
| ff_cold_highrc | 1.846 | 2.387 | 274.9 |

The largest step at every corner is one where b3 turns on, and at sf_cold those steps average 0.37 ps above the mean step, while the steps where a segment turns on are the smallest. The capacitor cannot shrink further, so more margin at sf_cold would have to come from that mismatch between the b3 units and the segments.

**Code lines driven harder than the controller drives them.** The delay-line testbench fed each code line from an ideal pulse through 300 ohm, which holds a high line at vdd. When the taps rise, the gates of the connected unit switches couple into their own code line. Behind a register's output stage a line that carries 8 or 16 gates then rises above vdd for the length of the edge, so its switches conduct harder and its units load the taps more than a binary unit does. The testbench never saw it, and the model's segment delays came from the same sweep. Each code line is now driven through the output stage of the flow's weakest port register into the route estimate of the controller's constraints (benches/controller_port.spice, whose route load flow/run.sh also hands to the constraints). The port register is a dfxtp_2, and its output stage is a buf_2's, device for device. The kit's cell netlist gives its devices no junction areas, so the buf_2 leaves out a few fF of output diffusion beside the 10 fF route estimate, which makes the line slightly softer than the real one. The kit's buf_2 stands in for the whole register, because a sweep with eleven dfxtp_2 cells at tt took 249 CPU-seconds against 128 s with buf_2 cells, and its steps differed from the buf_2 sweep's by 0.10 ps rms and 0.31 ps at most, the solver scatter at that tolerance (working runs, 2026-12-22, extracted line). At tt the steps where a segment turns on grew by 0.34 to 0.77 ps and those where b3 turns on by 0.21 to 0.47 ps, against the earlier sweep with its own scatter, while the other steps moved by 0.01 ps on average. The range grew by 2 to 3%, and the largest step at ss_cold went from 3.84 to 4.42 ps (runs dl_all, 2026-12-22, at the tolerance below). At the crossed corner sf_cold the largest step is above the 5 ps limit (doc/crossed_corners.md), and sf_cold binds no row. Over ten fixed-seed mismatch samples at tt the largest step is now 5.285 ps, in one sample where segment t0 replaces the binary units (run dl_mm), against 3.899 ps with the earlier drive and sweep. Those are not the same draws, because the testbench now holds more devices, and the miss stands in the open items.

**Solver scatter at sf_cold.** With reltol 1e-4 the steps still scattered by up to 0.9 ps at sf_cold against a sweep with a 4 ps largest time step (0.22 ps rms), and by up to 0.49 ps at ss_cold against an 8 ps largest step. A smaller largest step alone did not settle it at tt, where 20 ps and 8 ps still differed by 0.10 ps rms, because there the truncation-error tolerance sets the step during the edges. The testbench now runs at reltol 3e-5 with a 1 ns largest step. Against the 4 ps sweep no step moves by more than 0.14 ps at sf_cold and 0.09 ps at tt, and halving reltol to 1.5e-5 moves no step by more than 0.136 ps at sf_cold and 0.074 ps at tt (0.046 and 0.027 ps rms). At tt the sweep takes 188 CPU-seconds against 128 s at reltol 1e-4, 489 s with the 4 ps step and 96 s for the earlier deck with 300 ohm lines (working runs, 2026-12-22, one run a core). The calibration testbench's looser sweep with the new drive took 96 s, about 40% more than its earlier 0.72 of the testbench's time. The calibration testbench's sweep keeps reltol 1e-4 and trtol 2, because its fit averages the scatter: at tt and sf_cold its segment delays differ from the tight sweep's by at most 0.55 ps and its bit delays by 0.12 ps.

**Strobe delay loads raised the power.** With the strobe delay set by device loads, the converter testbench at tt reads 0.888 mW against 0.541 mW before (run t_conv, 2026-12-21, leaves extracted). The loads on sd1 and sd2 come to about 310 fF a buffer by hand (30.4 um2 of MOS gate on sd1, 18.8 um2 and a 31 um2 MIM on sd2, the MOS gates counted at about 60% of their oxide capacitance over the swing). They charge once a clock cycle, which is about 0.16 mW a buffer at 1.8 V and 160 MHz, so about 0.32 mW of the 0.35 mW rise. The power row (1.5 mW) still holds. A smaller share of MOS load and more MIM, or a longer chain of small long-channel stages, would save most of it, and was not tried.

## Comparator

**Decisions of the wrong sign.** The first-stage tail of the double-tail latch (4/0.15) emptied both integration nodes before the inverted strobe had enabled the second stage, so coupling from those nodes, not the input, decided. A weaker and longer first-stage tail (1/0.5) and a wider strobe-inverter NMOS fixed it.

**Miller capacitance on the top plates.** The preamplifier's input capacitance was 120 fF at ff_cold, mostly Cgd multiplied by the gain. A cross-coupled device on each side, gate on the input and drain tied to source on the opposite output, cancels the gain term. The input capacitance is now 43 to 44.5 fF a side, still above the 35 fF share of the top-plate budget, because the input pair's area is set by offset.

**Preamplifier too slow to recover after the 64 LSB step.** The first whole-converter run at tt read 63 for the level of code 66 and 192 for code 189, which left 1.37 LSB after the gain and offset fit against the 1.25 LSB limit (2.54 LSB at ss_cold). A short testbench of the switch, DAC and comparator showed the top plates settled to +2.6 mV while the preamplifier output was still -37 mV. The 0.2 V a side of the step saturates the preamplifier, and its 22 kohm loads on about 50 fF (1.1 ns) could not recover in the 2.1 to 2.8 ns before the next strobe. The loads were cut to 14 um (about 0.5 ns with four-finger input devices), which decides that case correctly at tt and ss_cold. The preamplifier gain fell from about 10 to about 6, and the offset sigma rose from 2.11 to 2.38 mV over 30 samples at tt.

**Preamplifier still saturated at the strobe after a 64 LSB move.** With t_sd at 1.35 ns, the comparator testbench, which now decides 1 mV right after a 64 LSB move out of saturation on the other side, still decided the wrong sign at ss_cold. A short deck of the DAC and comparator at ss_cold (schematic) showed the top plates within 1 mV 1.8 ns after the select edge, while the preamplifier output was still 2 mV (input-referred) short at the strobe, 3.0 ns after the edge. It needed 3.4 ns, which no t_sd inside the 1.5 ns decision window gives. A PMOS now shorts the preamplifier outputs from the strobe's fall for about 1.7 ns at ss_cold, timed by six long-channel inverters from the strobe, so the outputs settle from zero instead of from their full swing. The 1 mV decision after the move then takes 0.50 ns at ss_cold and 0.24 to 0.50 ns over the five corners (comparator testbench, schematic).

**Comparator testbench blind to recovery.** The testbench decided 1 mV inputs that followed other 1 mV inputs, with the strobe at an assumed two thirds of t_logic, so it passed at every corner while the converter failed at ss_cold. It now strobes the comparator from the clock buffer and moves the DAC itself by 64 LSB, from -399 mV in one copy and from +399 mV in another. Because the array's gain error leaves 6 to 12 mV instead of 1 mV after a nominal move, two trimming runs set the level before the move, and the run stops if the level at the strobe misses 1 mV by more than 20 uV.

**Offset sigma above 3 mV once the clock buffer was in the testbench.** Strobing the offset testbench from the clock buffer put its devices ahead of the comparator's in the netlist, which changed the comparator's mismatch draws. Over the new 30 samples at tt, sigma was 3.45 mV, with samples at 7.8 and 9.7 mV. The old testbench with an idle clock buffer added gave the same offsets within 0.1 mV, so the rise came from the draws and not from the testbench or the equalizer. In the 9.7 mV sample the input pair's thresholds differed by 7.0 mV. In another sample the latch's second-stage devices differed by 27 to 35 mV, and only the preamplifier gain of about 6 divides them. Because the equalizer now handles recovery, the loads went back to about 22 kohm (22 um, gain about 10), the input pair was lengthened to 0.45 um, and the second-stage devices were doubled in width. Sigma is now 2.46 mV over 30 samples at tt (schematic). The input capacitance rose from 48.6 to 64.1 fF a side at tt, measured small-signal at vcm with the strobe low (the 43 to 44.5 fF above came from another method). In the converter testbench the gain error is now 2.90% at tt, 2.33% at ss_cold (2.05% before) 3.61% at ff_cold and 3.57% at ff_hot, where the largest raw code error reaches the 4 LSB limit (schematic). This margin is still open.

**Timestep too small at ff.** With a 2 ps transient step, ngspice stopped at the strobe's falling edge at both ff corners. The comparator testbench now uses 10 ps.

**Decision timed on the wrong edge and into too small a load.** The controller reads only outp (comp), and each comp pin drives about 16 gate inputs of the routed controller and their wire, 35 to 50 fF. The comparator testbench timed the -1 mV case on outn rising, and the calibration testbench's decision deck timed only the rising edge, both into 12 fF. outp falls one NAND after outn rises, through two 1.3 um NMOS in series, so with the earlier comparator and 50 fF on outp the falling decision took 0.749 ns at tt and 0.542 ns at ff_cold against 0.501 and 0.372 ns for the rising one (runs cmpb_tt and cmpb_ff_cold, comparator testbench as below, earlier comparator). Each output is now an inverter (3 um PMOS, 1.5 um NMOS) driven from the opposite node of the NAND latch, so the NANDs drive only the inverter gates and each other, and outp falls as soon as the first NAND switches. outn has the same buffer, so the latch stays balanced. The comparator testbench now times +1 mV on outp rising and -1 mV on outp falling, with 50 fF on each output, and prints the worse as decision_ns only when every measure has run. The decision deck of the calibration testbench decides +1 mV, -1 mV, +0.01 mV and -0.01 mV into the same load and gives the worse edge of each input to the model. At tt the calibration testbench then reads a 1 mV decision of 0.512 ns, a regeneration time constant of 22.4 ps, a preamplifier gain of 8.05, an input-referred noise of 0.308 mV and an SNDR of 45.07 dB (run cal_tt).

**Top-plate parasitic above its budget.** The input pair was sized for offset, and its charge was the largest share of the top-plate parasitic. In a quasi-static ramp of the differential input from 709 mV to zero with the strobe low (a scratch deck of the comparator alone, runs cin2 and cin3, schematic), the earlier comparator took 36.5 fF a side at tt and 37.8 fF at ff_cold, and 62 to 63 fF small-signal at vcm. The input pair is now 12 um by 0.45 um in two fingers, half its earlier area, and the neutralization devices are 10 um wide. Those widths leave the input charge nearly the same over the whole range: 19.2 fF (large-signal) and 22.8 fF (small-signal) a side at tt, 19.6 and 20.2 fF at ff_cold. Neutralization devices 8 um wide gave 29 fF small-signal at both corners, and 14 um gave 9.4 fF at tt and 2.4 fF at ff_cold. The load resistors stay at 22 um. At 30 um the gain went from 8.4 to 11 at tt, but the large-signal charge rose to 31 to 35 fF over tt, ss_cold and ff_cold, because at full swing the conducting input device entered triode.

The offset sigma went from 1.99 to 2.68 mV over 30 samples at tt (run offf, schematic). The input pair sets it. Over the first 19 samples (runs offE1 and offE2 in copies of the worktree), with the 8 um neutralization devices of that step, doubling the latch devices of both stages, or making the load resistors four times larger in area at the same value, moved no sample by more than 0.6 mV and left the largest (-6.8 and +5.7 mV) in place.

The share below is the parasitic over the array, taken from the comparator testbench. Its two copies are each one channel's top plates, with the sampling switch held open, the DAC and the comparator, and both channels are the same netlist. The ideal 64 LSB move is half of vrefp - vrefn, and the share is the ideal move over the measured one, less one. That move spans -390 mV to +1 mV, where the small-signal charge still counts. A short deck of the same blocks with bits 6 to 4 moved from 709 mV to about 10 mV, the converter's largest level, gave 1.80% at tt and 2.12% at ff_cold against 2.53% and 3.02% for the earlier comparator (runs sharef and shareb). The switch's share in that deck is 0.58% at tt and 0.68% at ff_cold, and the DAC's own top-plate wiring 0.39% and 0.44%. The switch, clock buffer and delay line are extracted, the comparator and DAC are schematic. Each run is one corner of the comparator testbench, named cmpf_CORNER.

| Corner | top_share_rising_pct | decision_rise_ns | decision_fall_ns | decision_ns | preamp_ua | t_sd_ns |
|---|---|---|---|---|---|---|
| tt | 2.167 | 0.514 | 0.438 | 0.514 | 44.0 | 0.889 |
| ss_cold | 2.114 | 0.744 | 0.609 | 0.744 | 36.2 | 1.405 |
| ss_hot | 2.130 | 0.752 | 0.645 | 0.752 | 33.1 | 1.319 |
| ff_cold | 2.404 | 0.365 | 0.305 | 0.365 | 59.3 | 0.626 |
| ff_hot | 2.457 | 0.418 | 0.360 | 0.418 | 53.3 | 0.674 |

The falling case gives the same share within 0.001%. The earlier comparator gave 3.077% at tt and 3.547% at ff_cold (runs cmpb_tt and cmpb_ff_cold). In the converter testbench (schematic comparator and DAC, extracted leaves), the largest raw code error is 2 LSB at tt and 3 LSB at ff_cold, the error after the fit 0.283 and 0.572 LSB, and the gain error 1.83% and 1.84% at tt and 2.31% and 2.58% at ff_cold for channels 1 and 2 (runs convf_tt and convf_ff_cold), against 2.92% and 3.3 to 3.6% before.

**Preamplifier tail above 60 uA at ff_cold.** The comparator testbench read 62.5 uA of preamplifier tail current at ff_cold, and 63.1 uA with the earlier input pair (run cmpb_ff_cold), because the reference resistor's current rises by about a third from tt to ff_cold. The reference resistor went from 130 to 138 um, so the tail takes 59.3 uA at ff_cold and 44.0 uA at tt.

**Tracking bandwidth at 1.3 V lowered by the smaller input pair.** The sampler testbench at ss_hot reads 176.99 MHz with the present comparator and 177.64 MHz with the earlier one (runs samp_ss_hot and sampb_ss_hot, extracted switch and clock buffer). The worst step is the positive side at 1.31 V, while the steps at 0.49 and 0.9 V got faster (209.66 against 208.95 MHz, 197.59 against 195.67 MHz). Runs in copies of the worktree tie the loss to the input pair's size: the earlier 24 um pair with every other change gave 177.73 MHz, while the 12 um pair gave 176.93 MHz with the earlier 14 um neutralization devices, 176.86 MHz with the tail junctions halved and 177.13 MHz with the earlier 130 um reference resistor. At that level the comparator's small-signal input capacitance is half the earlier one (23 against 46 fF, scratch run cin4), so the loss does not come from the capacitance at the operating point, and its mechanism was not found. The margin to the 160 MHz row is 17.0 MHz against 17.6 MHz before.

## DAC and references

**References settled only through an ideal resistor.** The converter testbench fed vrefp and vrefn through 10 ohm against about 3 pF of on-chip decoupling a rail, and the vrefn decoupling was a PMOS on vdd, which coupled supply noise into vrefn. Through a real pin (1 to 2 nH of bond wire) such a rail rings near 2 GHz. Each array now has its own reference filter, a 20 ohm poly resistor into 40 pF a rail (an inverted NMOS on vrefp, and on vrefn a PMOS in accumulation with its well on vss). With the other channel's filter in parallel the resistors damp a 2 nH bond wire, and the testbench now feeds each reference from an off-chip source with 100 nF at the package, 2 nH and 0.5 ohm. At tt (run conv-ref-tt, schematic) the codes were the same as with the ideal feed, and the largest excursions of the filtered rails over the run were 14 mV on vrefp and 36 mV on vrefn.

**Gain error left no margin at ff_cold.** Once the comparator's input pair was lengthened for offset, its input capacitance rose to about 64 fF a side, and the top-plate parasitic against the 2.4 pF array gave a gain error of 3.61% at ff_cold, where the raw code error reached the 4 LSB of function_corners (converter testbench, schematic). The unit capacitor went from 2 to 2.3 um square (about 3.1 pF a side) and every bottom-plate driver 1.3 times wider, so that the DAC settles as before. At ff_cold the gain error fell to 2.92% and the raw code error to 3 LSB, and at ss_cold the fitted error was 0.49 LSB (runs u23d-conv at each corner, schematic, with the other blocks as they were then). With the extracted switch, whose wiring adds to the top plates, the CI run of 2026-12-20 gives 3.3% and 3.6% at both ff corners and a raw code error of exactly 4 LSB there, so no margin remains to function_corners at the fast corners. The top-plate parasitic is still above its 2.5% budget. The sampler's bandwidth fell from 229 to 200 MHz at ss_hot (schematic), still above the specification's 160 MHz.

**Largest bits driven straight from the controller's wires.** The bridges drove the MSB drivers' gates (about 40 fF) directly, while t_logic and t_edge were taken for a buf_2 into 30 fF. Every bit now has two local inverters in front of its drivers, sized up for bits 6 and 5, so the controller's wire sees one small gate.

## Testbench run time

**Converter testbench over its CPU budget.** The first converter testbench took 40 to 46 minutes a corner. Its 50 ps print step was also ngspice's largest internal step, the default Sparse solver took a third of the time, and both channels converted all 18 levels. The testbench now sets `.options klu` and a 200 ps step, and each channel converts its own 8 levels across the range plus the two levels after the 64 LSB step, in 10 frames instead of 18. At tt (schematic, one core each):

| Run | CPU time | linearity_error_max_lsb | code_error_max_lsb | power_mw |
|---|---|---|---|---|
| first testbench, 18 levels, Sparse, 50 ps (last CI run) | 40 to 46 min wall | 0.4802 | 3 | 0.3902 |
| same levels with KLU and 200 ps (conv-klu-tt) | 11.2 min | 0.4802 | 3 | 0.3851 |
| each channel its own levels (conv-levels-tt) | 6.1 min | 0.4902 | 3 | 0.3796 |

The solver change moved no code. The power moved by 1.3%, which is the integration of the supply current over a coarser grid. With its own levels each channel fits a different set, so the fitted figure changed by 0.01 LSB, and every code matched the ideal or the earlier error.

**Converter testbench over its CPU budget with extracted leaves.** With the delay lines and switches extracted, the testbench took 21.4 CPU-minutes at tt on a loaded machine. A 100 ns run with `rusage all` took 3,333 accepted and 1,311 rejected time points and 17,142 iterations, and 77% of the time went to loading the devices, more than half of which are the delay lines' unit loads. Trapezoidal integration in place of the configuration's gear (set by the testbench's own `.options`) took 24% fewer iterations over the same 100 ns, and the whole run at tt took 15.6 CPU-minutes against 21.4. Looser tolerances (reltol 2e-3) saved about as much but were not kept, because they move the tolerance on a decision that is resolved at 1 mV. Gear against trapezoidal on the same netlists, whole run (signoff sim, 2026-12-20, extracted delay lines and switches):

| Corner | Method | code_error_max_lsb | linearity_error_max_lsb | gain error ch1, ch2 (%) | power_mw | edge_delay_ch1_ns |
|---|---|---|---|---|---|---|
| tt | gear | 3 | 0.446 | 2.923, 2.924 | 0.5170 | 1.090 |
| tt | trap | 3 | 0.446 | 2.923, 2.924 | 0.5184 | 1.092 |
| ss_cold | gear | 2 | 0.5801 | 2.047, 2.089 | 0.3956 | 1.682 |
| ss_cold | trap | 2 | 0.5801 | 2.047, 2.089 | 0.3965 | 1.685 |
| ff_cold | gear | 4 | 0.6335 | 3.326, 3.585 | 0.6508 | 0.8044 |
| ff_cold | trap | 4 | 0.6335 | 3.326, 3.585 | 0.6526 | 0.8055 |

Every code is the same, and the power and edge delay move by 0.3% and 3 ps at most, within the solver's scatter.

**Whole CI run over its CPU budget.** With the clock buffer, the delay lines and the switches all extracted, one `.ci/run` on a clean clone took 44.9 minutes of wall time on 8 cores and 251 CPU-minutes (`time` around `.ci/run`, 2026-12-20), against 30 minutes and 200 CPU-minutes. signoff queues the runs in the order of the specification's rows, so the converter runs start after those of the comparator, offset, delay line and sampler rows and set the wall time. CI now runs the two configurations side by side, so the clock core's runs fill the cores that the converter's tail leaves idle. Each change below was run at one corner against the earlier setting, the two side by side on the same machine (signoff sim, tt, CPU time of the whole run), except the converter's, whose earlier figures come from that CI run:

| Testbench | Change | CPU time before, after | Figures before, after |
|---|---|---|---|
| converter | each channel six levels of its own instead of eight, still both 66 and 189, 585 ns | about 19 min in the CI run, 14.8 min | linearity_error_max_lsb 0.446, 0.483; code_error_max_lsb 3, 3; gain error 2.92 and 2.92%, 2.92 and 2.88%; power 0.552, 0.549 mW |
| delay_line | trapezoidal integration | 8.8, 6.5 min | min step 2.524, 2.529 ps; max step 3.294, 3.234 ps; range 371.08, 371.37 ps |
| clock_skew | trapezoidal integration | 24.7, 19.1 min (10 samples) | three sigma 31.66, 31.56 ps |
| comparator | 10 ps step instead of 4 ps | 3.8 min at tt, 3.2 min for tt and ss_hot together | decision_ns 0.3621, 0.3615 (ss_hot 0.5380, 0.5371) |
| core_sampler | 100 ps print step instead of 50 ps | 5.0, 3.9 min | bandwidth 295.35, 295.45 MHz |
| offset | 50 ps largest step instead of 20 ps | 14.3, 7.8 min (30 samples) | sigma 1.986, 1.994 mV, each sample within 0.1 mV (the search's fine step) |

The delay sweep pair ran on a drawing with the earlier 0.3 um unit capacitor. The 0.06 ps change of its largest step is within the scatter of two sweeps (0.1 ps rms). On the present line the two CI runs of 2026-12-20 (gear, then trapezoidal) read a largest step of 3.796 and 3.946 ps at ss_cold, a smallest of 1.846 and 1.890 ps at ff_cold, and a smallest range of 274.9 and 275.2 ps, within the 0.36 ps that two sweeps differ by at most. With fewer levels each channel fits its gain and offset to a different set, so the fitted figure moved by 0.04 LSB while every code matched the ideal or the earlier error. Trapezoidal integration saved nothing in the offset testbench (14.3 and 14.4 minutes for 30 samples), so it keeps gear. A 20 ps step in the sampler testbench cut its bootstrap_stress figure at ss_hot from 42.2 to 38.8 mV, and a 10 ps step cut it at ff_hot from 38.3 to 35.1 mV, because the step then misses the peaks, so that testbench keeps its 5 ps step.

**Converter and delay sweep still over their budgets a corner.** After the changes above the converter testbench took 14.3 CPU-minutes at tt and the delay sweep 5.1, on a lightly loaded machine (signoff sim, 2026-12-20, run side by side), against 12 and 5. `rusage all` on the sweep showed 39,712 accepted and 15,148 rejected time points, so the 200 ps largest step was not what held the step down. Each channel now converts four levels of its own instead of six, still with both 66 and 189 (12 samples, 460 ns, power over six whole frames), and the sweep's largest step is 1 ns. Before and after, side by side at tt (signoff sim, 2026-12-20, extracted leaves):

| Testbench | Change | CPU time before, after | Figures before, after |
|---|---|---|---|
| converter | four levels a channel of its own, 460 ns | 14.3, 10.7 min | code_error_max_lsb 3, 3; linearity_error_max_lsb 0.483, 0.426; power 0.547, 0.541 mW |
| delay_line | 1 ns largest step instead of 200 ps | 5.1, 4.7 min | min step 2.293, 2.271 ps; max step 2.920, 2.866 ps; range 327.88, 327.77 ps |

The 127 steps of the two sweeps differ by 0.10 ps rms and at most 0.26 ps, which is the scatter of two sweeps. trtol 2 in place of 1 took 3.4 minutes but moved the steps by 0.23 ps rms and up to 0.63 ps, so the sweep keeps trtol 1. With fewer levels each channel fits its gain and offset to a different set, so the fitted figure moved by 0.06 LSB, while the raw code error stayed at 3 LSB.

**Delay sweep over its CPU budget.** The sweep stepped one code every two cycles through the whole clock path with the bootstrap switch and its DAC load, and took about 20 minutes a corner in CI. It now steps one code a cycle on the delay line alone, driven by an inverter of the clock buffer's output size and loaded by the track buffer's input stages, and times the falling edge, which is the sampling edge's polarity. At tt (schematic) it took 2.3 CPU-minutes against 6.7 for the earlier sweep run alone. The smallest step went from 1.975 to 2.038 ps, the largest from 2.581 to 2.423 ps and the range from 285.1 to 283.3 ps. The 127 steps differ by 0.11 ps rms and at most 0.36 ps between the two sweeps, which is the solver scatter of two sweeps, while the range is 0.6% shorter because the line's input edge now comes from the bench's driver.

**Delay sweep timed the wrong edge of its driver.** The first one-code-a-cycle sweep drove the line through an inverting stage from a rising pulse, so the line's input fell at the start of each cycle and the next code arrived a quarter cycle later. At tt the edge had left the line by then, but on the extracted line at ss_cold the code changed while the edge was still in it, and code 127 read -4.9 ns. The source now falls at the start of the cycle, the line's input falls at mid-cycle, and the code arrives 0.35 cycle after the start, with the loaded taps low. The tt figures above come from the first sweep, which measured each code after its edge had left the line.

**Clock-skew testbench.** The mismatch run of both clock paths measured channel 1 in its second frame. It now takes each channel's first frame, which ends the run at 13 cycles instead of 19, with KLU. Over three fixed-seed samples at tt the skews moved from 2.50, 1.13 and 7.75 ps to 3.14, 1.60 and 8.11 ps, and the CPU time from 75 to 50 s a sample.

**Whole CI run over its budget from more runs than cores.** The clean-clone CI run of 1d5f3ce took 245 CPU-minutes, while the same testbenches timed one corner at a time, with six to eight runs going on the machine, add up to about 175 (runs prof_*, t1_comp and t1_samp, 2026-12-21). Three causes, each mended:
- CI started both configurations with every core each, so 13 ngspice runs shared 8 cores while the clock core's runs lasted, and the calibration testbench ran its sweep beside its short decks on the one core that signoff gives it. Twelve copies of the delay sweep at once on 8 cores took 251 CPU-seconds each on average, and eight copies 198 s (run inf, 2026-12-21). The clock core's configuration now runs with `-j 1` beside the converter's, and the calibration testbench runs its decks one after another (3.4 CPU-minutes and 203 s of wall time at tt, run cal_tt).
- The planted fault msb_driver_unit_size reran the calibration testbench at all five corners on the two cores that its quarter of the faults' share gives it: about 26 CPU-minutes, and 13 of the run's 42 minutes. The plan's conversion timing holds the DAC and preamplifier to 1.5 mV (0.25 LSB) after a 0.4 V move within the settling window, and that budget had no row; the calibration testbench only turned it into the model's time constant. The project row dac_settling now holds it at every corner through the calibration testbench's own settling deck, run as a testbench of its own (35 CPU-seconds at tt, run st_tt), and the fault is aimed at it. With the fault planted the error reads 85.1 mV at tt and 59.3 mV at ss_hot (run st_msb), against 0.54 and 1.34 mV without. The fault still lowers the model's SNDR, to 31.0 dB at tt in the CI run of 1d5f3ce, where it was aimed at sndr, but CI no longer reruns the calibration testbench with it planted: by the CPU times of the CI run of 5c08102, that rerun would bring the run to about 195 CPU-minutes, and its five corners on the fault's two cores to about 38 minutes of wall time.
- In the delay sweep each cycle's code now arrives with the input's rise instead of 0.35 cycle later, so that one stretch of short time steps serves both. The measured fall comes half a cycle after the code, 3.1 ns, while the slowest code's edge takes 1.26 ns to cross the line (ss_cold), so the code never changes under the measured edge as it did in the sweep that timed the wrong edge (above). The CI run's tt deck, run alone, took 48,879 time points in place of 54,824 and 189 against 198 CPU-seconds (`rusage all`, runs vC and dl1). The delay-line testbench at tt (run vc_dl) took 180 CPU-seconds. Against the CI run of 1d5f3ce at tt its 127 steps differ by 0.098 ps rms and at most 0.35 ps, the scatter of two sweeps; the smallest step reads 2.248 against 2.271 ps, the largest 2.917 against 2.866 ps and the range 327.80 against 327.77 ps. The calibration testbench at tt (run cal_tt) gives a delay agreement of 0.904 against 0.736 ps, residuals of 1.27 and 1.00 against 1.28 and 1.32 ps, and 45.04 against 45.05 dB.

The clean-clone CI run of 5c08102 then took 173.5 CPU-minutes and 1,654 s on 8 cores (`/usr/bin/time` around `.ci/run` with an empty HOME), of which its ngspice runs took 155.0 CPU-minutes (read from /proc every 2 s) and the planted faults 250 s of wall time, against 245 CPU-minutes, 2,529 s and 779 s for 1d5f3ce.

**Run time that follows the machine's speed.** Two later clean-clone runs of the same testbenches took longer. One of df9c307 ran while four flow runs of the controller (attempts 28 to 31, eight threads) shared the machine, and took 2,334 s and 198.6 CPU-minutes. One of 98f1637, with nothing else running, took 2,114 s and 217.3 CPU-minutes, with the specification rows at 1,602 s and the faults at 347 s. Its ngspice runs, read from /proc every 2 s as before, took 193.9 CPU-minutes against 155.0, every run 12% to 78% more than in the run of 5c08102 and the faults' runs the most, although those ran on a machine that was mostly idle. The delay sweep's deck run alone took 236 CPU-seconds right after that run, 203 s an hour later, and 189 s at 08:00 with six other runs going (runs spd and vC), so the machine's own speed moved by a quarter within the day. The budget holds at the first run's speed with about 15% of CPU time and 8% of wall time to spare, which is less than that spread, and the open items listed it until the run of 668f540 (below). A run of 899d8eb, with the comparator's shorter trim runs, took 1,937 s and 203.4 CPU-minutes about an hour later, its other testbenches 16% to 21% above the run of 5c08102.

**Comparator trim runs past their last measure.** The comparator testbench's two trim runs simulated to the end of the decision run's window, 26 ns, although each reads only the top plates at the strobe after the move, at most t_sd after 16.6 ns. They now stop at 19.75 ns. At tt and ss_cold every figure of the testbench is the same to the last digit printed, and the two corners took 225.3 CPU-seconds against 261.9 (runs trim_new and trim_old, side by side, 2026-12-21). The planted fault long_latch_tail reruns the same testbench, so it saves the same share.

**Run time at the machine's slower speed.** The delay sweep's deck alone took 238.5 CPU-seconds at 13:05 on 2026-12-21 with nothing else running (run vC, again), against 189 s at 08:00, so the machine was then at the slower of the speeds above, and the budget needed a margin of its own. Three changes were tried, the first and the third in runs at tt:
- The converter testbench converts three levels of its own a channel instead of four, still with both 66 and 189, so each channel takes five levels in five frames (10 samples, 397.5 ns, power over five whole frames). The new middle levels are 116 on channel 2 and 141 on channel 1, so that each channel still has a level in every third of the range. The run took 11,917 time points against 14,008 (runs new_converter and conv_base, signoff sim, extracted switch, clock buffer and delay line). Every level kept from before decoded to the same code, and 116 and 141 to themselves. The largest raw error stayed at 2 LSB, the error after the fit went from 0.283 to 0.234 LSB, gains from 1.832 and 1.836% to 1.825 and 1.828%, offsets from -0.03 and 0.15 LSB to -0.11 and 0.09 LSB, because each channel now fits a different set of levels. Power went from 0.888 to 0.863 mW and the mean vrefp current from 41.3 to 28.7 uA, because both are averages over the codes converted, which changed; the droop of vrefp stayed at 18.9 mV.
- The layout build draws the cells and no longer runs its own DRC, extraction and LVS, which sign-off runs on the drawn clock core and which held the leaves inside it. CI builds the controller, the model and the drawings side by side (`make -j`). The build took 19 s of wall time against 94 s on a clean clone (runs bt and bt.j).
- ngspice's device bypass was tried and left out. In the delay sweep it cut the load time by a sixth, and the steps moved by 0.095 ps rms, while the sweep and a reference at reltol 2e-5 differ by 0.090 ps rms with and without it (runs A, B and R). In the clock-skew testbench one sample in ten moved by 1.55 ps with bypass, against 0.05 ps between reltol 1e-4 and 2e-5 without it (runs nb, bp, nbR and bpR of sample 3), and in the converter testbench it doubled the time points (28,931 against 14,008). Gear integration in the converter testbench took 795 against 612 CPU-seconds, a largest step of 1 ns changed nothing, and vntol 1e-5 with abstol 1e-10 saved 5% of the iterations (runs G, I, D and DI), so none of these was taken.

The clean-clone CI run of 668f540 with the first two changes took 174.3 CPU-minutes and 1,508 s on 8 cores (`/usr/bin/time` around `.ci/run` with an empty HOME), its ngspice runs 155.9 CPU-minutes (read from /proc every 2 s), its specification rows 1,254 s and its planted faults 216 s, with every verdict as before. The converter testbench took 47.9 CPU-minutes over its five corners against 50.3 in the run of 5c08102, while the testbenches that did not change took from 24% less (offset) to 17% more (calibration) than there, and the yardstick deck took 172.5 CPU-seconds right after the run. A second clean-clone run, of 305228e (documents and the open items apart), took 182.5 CPU-minutes and 1,575 s, its ngspice runs 162.6 CPU-minutes, with the testbenches that run first (comparator, offset and sampler) about 50% above the run of 668f540 and the yardstick at 177.1 s after it. The budget is met in both runs with 9% to 13% of CPU time and 12% to 16% of wall time to spare, less than the yardstick's spread of 38% over the day, so the README gives both.

The settling deck now refers its error to the input itself, through the reference copy's ratio of preamplifier output to top plates at the same strobe, and the calibration testbench reads that figure instead of dividing by the noise run's small-signal gain, so that the row and the model hold one number. The ratio lies within 8% of that gain at every corner (6.02 against 6.54 at ss_hot), and the error reads 0.5356 against 0.5362 mV at tt and 1.337 against 1.230 mV at ss_hot (runs st_tt and st_all against the CI run of 1d5f3ce). The model's settle_tau_s at tt moved from 0.4637 to 0.4636 ns. The deck still feeds vrefp and vrefn from an ideal source through 10 ohm into each DAC's own 20 ohm and 40 pF filter, and its three copies share those rails, so dac_settling leaves out the bond wire and package of the stated reference source; the converter testbench, which feeds the references through that model, is what judges their settling (function_linearity_corners at codes 66 and 189). Its formula is computed in the deck's control section, where no pytest reaches it; the calibration script's tests cover only what it does with the figure.

## Controller and co-simulation

**Output vector too wide for the shim.** The d_cosim shim of vlnggen handles no port wider than 32 bits, so a 71-bit output vector failed to compile. The wrapper now has three output ports, declared in the order in which Verilator lists them, so the SPICE bracket still reads as one vector from bit 70 down to bit 0.

**Assertion hung ngspice.** A failing `assert ... else $error` left ngspice waiting on a lock, because the shim frees the Verilator context after setup. The assertion now prints a line that begins with `Error:`, which ngspice passes to its log and the sign-off log scan reports.

**Assertion at the reset edge.** In Icarus, up and dn are unknown at the first edge, so the up-and-dn check fired. It is gated by rst_n.

**Accumulators mapped to full-adder chains.** The kit's adder map in OpenROAD-flow-scripts built the skew estimator's 21-bit balance and activity sums from fa and ha cells, which rippled for about 11 ns at the slow corner (ss_n40C_1v60) against the 6.25 ns period, a worst setup slack of -5.4 ns. Yosys's Kogge-Stone map alone left -1.3 ns. The adders are now kept as operators that OpenROAD swaps for faster ones while it repairs timing (SWAP_ARITH_OPERATORS in the hierarchical flow), and ABC gets a 2.5 ns period because it times with the typical Liberty. The worst internal path, into activity[15], then missed by 0.50 ns at the slow corner (flow testbench, 2026-12-20). The later attempts below replaced this setting with Yosys's Kogge-Stone map and a one-operand sum a cycle.

**Port buffers in the clock-to-output path.** The flow's default buffer on every output added about 0.25 ns at the slow corner and 0.08 ns at the fast corner to a clock-to-output budget of 1.5 and 0.5 ns. The outputs now leave straight from their registers (DONT_BUFFER_PORTS).

**Clock-to-output out of reach of a balanced tree.** Every output leaves a register, so its clock-to-output is the clock latency at that register plus the register's clock-to-Q. The flow of 2026-12-20 built a two-level tree (clkbuf_16 root, clkbuf_8 leaves) with 0.87 to 1.01 ns of latency at the slow corner (ss_n40C_1v60) and 0.30 to 0.36 ns at the fast corner (ff_n40C_1v95), and the outputs took 1.543 to 2.074 ns against 1.5 ns and 0.511 to 0.670 ns against 0.5 ns. In OpenSTA with no wire at all, the best balanced two-level tree of the kit's buffers over 160 dfxtp_2 sinks (clkbuf_16 root, 4 to 20 leaves of clkbuf_4, clkbuf_8 or buf_12, clk driven by buf_4 as in the SDC) has 0.60 ns of latency at the slow corner and 0.22 ns at the fast corner. Into 10 fF that gives a clock-to-output of 1.40 and 0.45 ns, which leaves 0.10 and 0.05 ns for the wiring of a tree that spans the block. The routed tree spent 0.27 to 0.41 ns on it, so t_logic is out of reach of a balanced sky130_fd_sc_hd tree with 160 sinks. Only the 60 port registers need the early edge, so the flow now gives them their own clock:

| Step | Where | What |
|---|---|---|
| Pins | flow/pins.tcl | Every output, clk and both comparator inputs sit in one group on the bottom edge, clk in the middle and each comp input beside its channel's up and dn |
| Stacks | flow/pre_cts.tcl | The port registers, found as the register fanin of the outputs, are stacked in four groups of 15 at their pins |
| Buffers | flow/pre_cts.tcl | Each group takes one clkbuf_8 straight from clk, placed beside the clk pin, because the pin's buf_4 driver is weak and its net is kept short |
| Tree | flow/pre_cts.tcl, post_cts.tcl | The buffers' inputs are left open while TritonCTS builds its tree for the other registers, because TritonCTS skips a net that already holds a clock buffer. They are joined to clk afterwards, and the tree's root is moved beside the clk pin |

With a short clk net and about 30 fF of wire on each group's net, 60 sinks under four clkbuf_8 have 0.47 ns of latency at the slow corner and 0.17 ns at the fast corner, and a clock-to-output of 1.32 and 0.40 ns. Routed clock latencies are given with the attempts below. The port registers launch early into the other registers, so the hold repair adds delay there, and the other registers launch late into the port registers, which costs 0.44 ns of setup at the slow corner on paths such as the one from the balance to the code.

**dout pins loaded by the skew estimator.** The dout registers also fed the skew estimator, so the resizer put buffers between each register and its pin (0.23 ns on dout[6] at the slow corner in the flow of 2026-12-20, 0.62 ns on dout[4] with the early port clock). dout_ch and dout_valid did the same. The estimator now reads its own copy of the word, its channel and its valid flag. The copy has no reset, so synthesis does not merge it with dout, and its last bit passes a gate of its own.

**Comparator decisions deep in the logic.** The decision arrives 6.03 ns after the rising edge at the slow corner, 0.22 ns before the next, and synthesis had placed comp_ch1 and comp_ch2 up to four gates before up, dn and dout[0]. The SAR register and dout[0] now prepare both outcomes from registered state, so the decision only passes the last gate. keep attributes on the prepared wires did not survive synthesis, so each last gate is a module with the keep_hierarchy attribute (invar_twin_decision_gate, an o21ai for up and an a21o for dn, and invar_twin_last_gate, an a221o for dout[0]).

**Estimator accumulators with three operands.** The pair's two distances were added into 21-bit sums in one cycle, and the sums missed by 0.50 ns at the slow corner. A pair comes at most every ten cycles and its two distances five cycles apart, so each distance is now registered as a step and added in the next cycle, with the sign swapped for the later one. Every sum then adds one registered operand a cycle, and the balance and activity that close an iteration are those of before. A step is only added in the cycle after its word, when step_due is set, so the steps load every cycle with neither reset nor enable, which keeps rst_n and its hold delay out of their logic. The sign of the nine-bit difference chooses between the two differences, so no comparator sits beside the subtractors.

**Adders built as maj3 ripple chains.** With SWAP_ARITH_OPERATORS, Yosys kept only some adders as swappable modules and passed the rest to abc_new, which mapped them and the estimator's subtractors to chains of maj3 cells of about 1 ns each at the slow corner. The pair stage then took 8.6 ns (attempt 3). The flow now leaves the adders to Yosys's Kogge-Stone map and the standard ABC script (attempt 4). ABC's speed script gave the same netlist with a 1.0 ns period as with 1.5 ns, so the period is not what changed the adders.

Each attempt of the flow testbench (flow/run.sh, routed, OpenSTA at one corner at a time) is given below. Clock-to-output is the range over the outputs. The last two columns are the worst slacks at the slow corner from comp_ch1 and comp_ch2 and between registers (OpenSTA on the routed netlist, as in flow/timing.tcl):

| Attempt | Change | route_violations | Setup slow | Hold slow | Setup fast | Hold fast | Clock-to-output slow (ns) | Clock-to-output fast (ns) | Comparator | Internal |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | flow of 2026-12-20 | 0 | -0.574 | 0.690 | -0.170 | 0.239 | 1.543 to 2.074 | 0.511 to 0.670 | -0.53 | -0.50 |
| 1 | one clkbuf_16 for the port registers, pins grouped, pair sum and difference registered with the distance, keep attributes | 0 | -5.831 | -0.099 | -0.210 | -0.038 | 1.405 to 2.221 | 0.462 to 0.710 | -0.645 | -5.831 |
| 2 | registers stacked at their pins under four clkbuf_8, estimator's own word, each distance added in the cycle after it is found | 0 | -2.294 | 0.119 | 0.004 | 0.050 | 1.246 to 1.610 | 0.402 to 0.496 | -1.055 | -2.294 |
| 3 | buffers and root beside the clk pin, last gates as kept modules, registered steps | 0 | -2.698 | 0.167 | -0.031 | 0.051 | 1.135 to 1.702 | 0.376 to 0.531 | -0.591 | -2.698 |
| 4 | Kogge-Stone adders and ABC at 1.5 ns, separate subtractors, estimator's own channel, valid and last bit | 0 | -0.651 | 0.010 | 0.029 | 0.022 | 1.153 to 1.518 | 0.380 to 0.471 | -0.548 | -0.486 |
| 5 | sign of the difference in place of the comparators | 0 | -0.554 | 0.210 | 0.039 | 0.060 | 1.173 to 1.489 | 0.384 to 0.461 | -0.554 | -0.548 |
| 6 | steps without reset | 0 | -0.511 | 0.117 | 0.026 | 0.048 | 1.171 to 1.529 | 0.387 to 0.474 | -0.511 | -0.423 |
| 7 | steps loaded every cycle, without enable | 0 | -0.583 | 0.252 | 0.029 | 0.102 | 1.130 to 1.516 | 0.376 to 0.471 | -0.583 | -0.186 |
| 8 | decision budget 1.0 ns from its row, eighth decision staged before dout, lms_code on its own register, comp driven by an inv_2 | 0 | -0.128 | 0.040 | 0.035 | 0.041 | 1.141 to 1.504 | 0.379 to 0.465 | -0.051 | -0.128 |
| 9 | code steps chosen from registered neighbours, repair aimed 0.1 ns past zero | 0 | -0.992 | -0.005 | 0.049 | 0.037 | 1.142 to 1.455 | 0.373 to 0.451 | not read | -0.992 |
| 10 | sums split at their step's width | 0 | -0.079 | -0.604 | 0.047 | -0.190 | 1.135 to 1.460 | 0.372 to 0.453 | not read | -0.079 |
| 11 | no repair margin, or4, nor4, or3_1 and maj3_1 left out | 0 | -0.034 | 0.070 | 0.025 | 0.064 | 1.116 to 1.534 | 0.372 to 0.475 | 0.018 | above -0.034 |
| 12 | port registers at twice the drive | 0 | 0.047 | 0.073 | 0.049 | 0.032 | 1.133 to 1.453 | 0.371 to 0.451 | 0.052 | above 0.047 |
| 13 | lms_code's register kept whole (60 port registers again) | 0 | -0.035 | -0.013 | 0.039 | 0.035 | 1.162 to 1.492 | 0.379 to 0.461 | -0.035 | above -0.035 |
| 14 | comp's input delay taken at the driving cell's input, hold repair 0.1 ns past zero | 0 | -0.040 | 0.187 | 0.042 | 0.087 | 1.158 to 1.482 | 0.377 to 0.458 | 0.307 | -0.040 |
| 15 | step decided a cycle before the code and the lines load it | 0 | -0.327 | 0.264 | 0.023 | 0.097 | 1.156 to 1.533 | 0.378 to 0.477 | not read | -0.327 |
| 16 | both differences registered, decoder kept whole, t_sd 1.470 ns at the slow corner, port registers at four times the drive | 0 | -0.881 | 0.221 | 0.014 | 0.100 | 1.268 to 1.569 | 0.404 to 0.486 | not read | -0.881 |
| 17 | every maj3 left out, port registers at twice the drive | 0 | -0.069 | 0.077 | 0.023 | 0.085 | 1.190 to 1.536 | 0.388 to 0.477 | above -0.069 | -0.069 |
| 18 | DAC selects on port registers of their own, the logic on a copy | 0 | -0.003 | 0.113 | 0.043 | 0.091 | 1.203 to 1.480 | 0.392 to 0.457 | -0.003 | above -0.003 |
| 19 | synthesis mapped with the slow Liberty, ABC at 4.5 ns | 0 | 0.015 | 0.001 | 0.041 | 0.065 | 1.205 to 1.485 | 0.393 to 0.459 | above 0.015 | above 0.015 |
| 20 | the kit's cells of strength 0 left out, port clock buffers clkbuf_16 | 0 | -0.063 | 0.217 | 0.038 | 0.033 | 1.196 to 1.485 | 0.393 to 0.462 | -0.063 | -0.019 |
| 21 | port clock buffers clkbuf_8 again | 0 | -0.051 | 0.255 | 0.033 | 0.106 | 1.207 to 1.512 | 0.393 to 0.467 | -0.051 | above -0.051 |
| 22 | DAC selects back on one register each | 0 | -0.014 | 0.145 | 0.030 | 0.077 | 1.177 to 1.514 | 0.385 to 0.470 | above -0.014 | above -0.014 |
| 23 | as 22, mapped with the typical Liberty, ABC at 1.5 ns | 0 | -0.011 | 0.191 | 0.031 | 0.092 | 1.182 to 1.511 | 0.386 to 0.469 | above -0.011 | above -0.011 |
| 24 | as 22, repair aimed 0.05 ns past zero | 0 | -0.102 | 0.227 | 0.027 | 0.098 | 1.182 to 1.522 | 0.386 to 0.473 | -0.102 | -0.002 |
| 25 | as 23, repair aimed 0.05 ns past zero | 0 | -0.027 | 0.204 | 0.030 | 0.100 | 1.187 to 1.516 | 0.387 to 0.470 | not read | not read |
| 26 | as 22, port clock buffers clkbuf_16 | 0 | -0.050 | 0.205 | 0.015 | 0.095 | 1.202 to 1.550 | 0.395 to 0.485 | above -0.029 | above -0.029 |
| 27 | as 23, port clock buffers clkbuf_16 | 0 | -0.019 | 0.242 | 0.025 | 0.099 | 1.192 to 1.518 | 0.392 to 0.475 | not read | not read |
| 28 | as 22, a buf_2 beside each port register drives the register's loads inside the controller | 0 | -0.159 | 0.085 | 0.033 | 0.091 | 1.184 to 1.508 | 0.386 to 0.467 | -0.159 | 0.111 |
| 29 | as 28 with buf_1 | 0 | -0.000 | 0.207 | 0.035 | 0.099 | 1.178 to 1.500 | 0.385 to 0.465 | 0.217 | 0.101 |
| 30 | as 29, each port register placed at its own pin's x | 0 | -0.021 | 0.234 | 0.029 | 0.101 | 1.197 to 1.521 | 0.391 to 0.471 | 0.250 | 0.099 |
| 31 | as 22, each port register placed at its own pin's x | 0 | -0.022 | 0.243 | 0.028 | 0.105 | 1.181 to 1.522 | 0.386 to 0.472 | 0.249 | 0.117 |

Attempts 28 to 31 (2026-12-21, flow testbench in scratch trees, not committed) went after the last 0.014 ns of attempt 22, where only the output paths miss: the comparator paths keep 0.235 ns and the paths between registers 0.114 ns there. The worst output, dn_ch1[5], leaves a dfxtp_4 whose output carries 29 fF (its pin's 10 fF, an and2_1, a nor2_1 and their wire) and takes 0.947 ns from a clock edge that reaches it 0.565 ns late, 0.155 ns at the clk pin and 0.406 ns in its group's clkbuf_8. A buffer beside each port register for its inner loads left 25 fF on dn_ch2[6], because most of the rest is the wire to the pin, and its clock-to-output came to 1.500 ns (attempt 29). With buf_2 the buffer's larger input slowed a decision gate into a register of the comparator paths (attempt 28). Registers placed at their own pins' x instead of in columns at their group's centre still lay up to 24 um from their pins after legalisation and resizing, and missed by 0.02 ns (attempts 30, 31). What remains is structural: 1.5 ns at the slow corner holds the clock pin, one clock buffer and a register's clock-to-output into its pin, with about 0.02 ns either way from placement, so the committed flow stays that of attempt 22.

In attempt 4 the worst path came from rst_n. Its hold delay at the slow corner (1.69 ns in one dlygate4sd3_1, against about 1.0 ns of clock latency at the other registers) ran into the reset logic of the estimator's steps, which is why the steps lost their reset.

In attempt 7, the flow as committed at the time, the port registers see 0.529 to 0.550 ns of clock latency at the slow corner and 0.184 to 0.193 ns at the fast corner, and the other registers up to 0.980 and 0.347 ns. Attempts 5 to 7 changed nothing at the port registers, and their port paths still moved by a few tens of picoseconds with the placement. lms_code, whose register also drives the delay decoder and the code's own update, read between -0.029 and 0.014 ns of slack at the slow corner, and -0.016 ns in attempt 7.

Attempts 8 to 17 are on the new interface budget. In attempt 8 the comparator paths were 0.05 ns short and the rest of the misses lay in the estimator, which each later attempt moved to another of its paths: the code step (8), the 21-bit balance adder mapped as maj3 ripple chains (9), the distance's subtractors and wide ORs of up to 1.6 ns (10, 15, 16) and the clock-to-output of port registers that also fed the logic (11, 13, 17). Attempt 9's repair margin also left hold unrepaired on rst_n in attempt 10. From attempt 14 the constraints take comp's input delay at the driving cell's input, because the comparator testbench times the decision at comp into 50 fF, which already holds the comparator's own output inverter, and OpenSTA adds the driving cell's delay again. The inv_2's delay into 50 fF (0.352 ns rising and 0.121 ns falling at the slow corner, 0.124 and 0.057 ns at the fast corner, OpenSTA on the kit's Liberty with nothing but the cell) is taken off. In attempts 18 to 21 the decision gate drove both the DAC select's port register and the logic's copy, and the weakest o21ai took up to 0.86 ns into the two, so the copies were dropped again. Six port clock groups in place of four left global routing congested. From attempt 22 the misses are the clock-to-output of the dn registers, which drive their pin, the next decision's gate and the word, by 0.011 to 0.029 ns, and neither a repair margin nor stronger port clock buffers (attempts 24 to 27) brought them within t_logic. The committed flow is attempt 22.

**Comparator decisions still late at the slow corner.** After the attempts above, the paths from comp_ch1 and comp_ch2 still miss at the slow corner, so flow_setup_slow is out of reach with its best figure of -0.511 ns (attempt 6). The fast corner meets every row. The worst path is dout[0]. A falling decision reaches the pin at 6.16 ns, the a221o_1 that takes it into dout[0] needs 0.81 ns and the register's setup 0.35 ns, while the capturing edge reaches the register 0.48 ns after the clock (with the early derate), so the register would have to be clocked 0.58 ns later. Its clock-to-output would then miss instead, because dout[0] leaves only 0.085 ns. The up and dn registers miss by up to 0.28 ns. A rising decision takes 0.30 ns at the pin with its 16 loads, the o21ai 0.30 ns and the register's setup 0.37 ns. What is left to try is a last gate of two levels for dout[0] (nand2 into nand3, about 0.4 ns), which ABC maps to an a221o unless each level is a kept module of its own, and fewer loads on each comp pin. These attempts held the comparator to the specification's 1.5 ns. The cause was in the project's own budget, and attempts 8 onwards replace this conclusion.

**t_logic typed into the constraints.** The constraints held t_logic as 1.5 and 0.5 ns of their own while every testbench took it from the locked corners, so the two could part, and they did when the locked corners moved t_logic at ss_cold from 1.5 to 1.6 ns and at ss_hot from 1.35 to 1.45 ns. flow/run.sh now reads t_logic from the locked corners (ss_cold for the slow Liberty, ff_cold for the fast one) and the output load from the testbenches' port model, as it reads the decision budget from its row. With the flow of attempt 22 otherwise unchanged, the flow testbench gives 0 route violations, setup slack of 0.046 ns and hold slack of 0.199 ns at the slow corner, and 0.017 and 0.095 ns at the fast corner (two runs, 2026-12-22, the second after the load was moved to the port model). The constraints still give clk a buf_4 driving cell, which adds clock latency that no testbench has, and still load each output with the route estimate alone rather than with the gates behind it as well. At the slow corner the two are each worth about 0.09 ns, in opposite directions, and neither was changed here. The later DAC moves at the slow corners leave the settling testbench at 1.302 mV at ss_cold and 1.438 mV at ss_hot against 1.5 mV, the comparator testbench at 0.721 and 0.730 ns, and the converter testbench at 2 LSB raw and 0.366 LSB after the fit at both (runs settling, comparator and converter at ss_cold and ss_hot, 2026-12-22).

## Measurement scripts

**A switch that does not track stopped the sampler script.** With the bootstrap capacitor a tenth of its size, the output at ss_hot moved only 1.4 mV after a step and the script stopped with an error, which is no measurement. The script now settles each step toward the level that the source settles to, and times a switch too slow to reach e^-3 inside the window from the error left at its end, so such a switch reads as a bandwidth near zero. In the first whole CI run the same fault stopped the script again at ss_cold, because the stuck output happened to sit within half a step of the next level. Such an output is now timed from what is left of the step at the window's end.

**Planted bootstrap fault no longer seen.** Once the switch was simulated from its layout, the planted fault that shrank the bootstrap capacitor in the schematic changed nothing that was simulated. The fault now draws the capacitor 4 um square in the switch's layout script, and its entry redraws the layout in the faulted copy (`make layout-cells`). The first CI run after the change left out that build step and read the sampler unchanged. In a later partial run with it, the faulted copy's sampler read 0 to 11.6 MHz at the five corners.

**Hold-time level change read as a step.** The sampler bandwidth script took the input's change of level during hold for a tracking step and found no output movement. The testbench now moves the level with a 25 ns ramp in hold, and the script takes a step only where the source was flat for the nanosecond before.

**First step of a run could not be timed.** With the top plates starting at the common mode, the first step at ss_cold came 4 ns after clk, while the top plate was still about 10 mV short of its level and moving against the step. The script found the output already at the final level and stopped. With the small bootstrap capacitor planted, the same happened at tt. The steps now come 5 ns into each track window, and each goes the way that the top plate moved at the start of track, so a slow switch is still short of the level when the input steps.

**Retiming flop started in track.** The slave latch of the clock buffer's retiming flop has two operating points. With no initial condition the operating point had track high at tt, and a node set on the flop's output did not hold at ff_cold, so the switch tracked from time zero. The sampler testbench sets the latch's slaveb node to ground as an initial condition.

**Datasheet rows keyed by the wrong name.** The datasheet's source column first looked each row up by its name, but a run's table names a row by its about text where it has one, so every such row would have stopped `make datasheet`. The lookup now takes both, with a test of a row named by its about text.

## Calibration testbench

**Settling read against the next strobe.** The first settling deck compared the preamplifier output at the first strobe after the MSB move with its value at the next strobe. The decision at the first strobe kicks about 0.45 mV (differential) back onto the floating top plates, so the top plates read 0.80 mV apart at the two strobes at tt, while the move itself had left 0.35 mV. A second copy whose MSB moved at 0.5 ns, strobed by its own clock buffer, now gives the reference at the same strobe. Both copies decide the same way at every strobe, and their top plates agree within 0.2 uV by the end of the run (calibration testbench at tt, schematic DAC and comparator, extracted clock buffer).

**Calibration testbench over its CPU aim.** With a 10 ps largest step, the decision and settling decks took 19.4 and 56.8 CPU seconds at tt, and the block runs 4.8 CPU minutes in all, against an aim of 4.5 for the whole testbench. At 20 ps they take 13.5 and 31.5 s. t_sd moved by 5 ps, the decision times by at most 2.5 ps, the preamplifier's settling error by 0.5% and the tracking bandwidth by 0.1 MHz. An earlier decision deck also decided -1 mV and 0.1 mV, but the schematic comparator gives -1 mV exactly the time of +1 mV, and two inputs fix the regeneration time constant, so those copies were dropped.

**Track started high in the settling deck.** Once the track buffer was resized, the calibration testbench stopped at tt with "track does not rise from low during the run" (run t_cal, 2026-12-21). The settling deck starts with clk high, which makes the retiming flop's slave latch transparent to its master, so the initial condition on the slave alone did not hold and trk began at 1.8 V. The deck now also sets the master off at the operating point, and the testbench passed at tt and ss_cold (runs t_cal2 and cal_ssc) and at every corner in CI.

## Layout

The clock core is drawn by the Magic Tcl scripts in layout/, one a leaf and one for the core, from the kit's device generators. `make layout` draws every cell into build/layout, and sign-off's configuration of the clock core checks the drawn core with Magic's and KLayout's rules, extracts it and compares it with its schematic. The picture shows the core, with channel 1 left of the clock axis and channel 2 right of it.

![Drawn clock core](clock_core.png)

**Tap rails joined only through the substrate.** The metal 1 rail under each row of delay-line units stopped 1.3 um short of the rail of the row's inverters, so the units' vss reached the rest of vss only through the substrate taps. Magic joins such nets through the substrate, so netgen matched, but the sign-off LVS of clock_core reported every row as fed through the substrate. The inverter rail now runs on to the units' rail.

**Netgen compared the inverters at their default sizes.** netgen took the subcircuit defaults (wn=1, wp=2) for all eight delay-line stages and reported property errors on every stage. The LVS step of `make layout` then flattened the schematic with each instance's parameters and compared the flat netlist. `make layout` has since left DRC, extraction and LVS to sign-off, whose LVS of the clock core matches these stages.

**Guard-ring contacts overlapping at the corners.** A generated guard ring with its metal 1 row on two sides puts two rows of contacts on top of each other at the corner, which breaks the contact width and spacing rules. Every ring now has its metal 1 row on the left side only, and the rows of rings share a metal 1 rail that crosses the rings.

**Unused poly contacts below the metal 1 area rule.** The generator puts a poly contact at both ends of a single-finger gate, and the unwired one has 0.067 um2 of metal 1 against the 0.083 um2 minimum. Each unwired contact gets a 0.37 um wide metal 1 pad.

**Inverter wells too close.** The two pfets of each delay-line row were drawn in separate wells 0.97 um apart, against the 1.27 um well spacing. Both pfets of a row now sit in one well.

**Shared routing tracks shorted nets.** Nets whose spans do not overlap share a track, so a track that was extended afterwards (to reach the bootstrap capacitor or a strap of the switch pair) ran into the next net on it, which shorted cbn to vdd and trkb to cbn. Every port net now gets its own track out to a column at the cell's left edge, and both plates of the bootstrap capacitor are reached on metal 4.

**Clock path delays doubled by wiring.** Each device of the clock buffer sits in its own guard ring and reaches shared routing channels above and below its row, so a local node carries 5 to 20 fF of wiring against 3 to 5 fF of gate load. In the first drawing ckb had 29 fF, dl_in 22 fF and strobe 24 fF. The delay line testbench of that time (extracted delay line, clock buffer and switch) gave t_sd = 1.81 ns at ss_cold against 0.70 ns on the schematic. The outputs that leave the buffer were then moved to the row ends (dl_in 6 fF, strobe 3.5 fF, ckb 21 fF). The buffer was redrawn once more with the strobe enable latch and the six-stage strobe delay. A copy of the earlier delay line testbench at a fixed code of 127, run on that drawing, gives t_sd = 2.24 ns at tt and 3.50 ns at ss_cold (extracted) against 0.94 and 1.40 ns (schematic), and a sampling edge 1.82 and 2.86 ns after clk against 0.89 and 1.32 ns. At ss_cold the strobe then comes after the next rising edge, and the converter testbench on the extracted leaves reads a largest code error of 114 LSB at ss_cold, against 4 LSB at tt. The taps of the delay line carry 25 fF of wiring each against the 7 fF estimated, which adds about 0.36 ns at tt. Both delays are open: the timing table in invar-twin architecture (Conversion timing) needs a denser clock buffer, with shared diffusion and local metal 1, or a strobe chain sized against the extracted loads.

**Dense clock buffer still slow in its strobe chain.** The clock buffer is now drawn like a standard cell row. The nfets face the pfets across a routing gap, each rail has a tap strip, neighbouring gates share the contact column between them, drains are joined by metal2 links and the nets run on metal1 tracks in the gap. The row is 28.5 um long and 15.8 um tall, and its wiring (build/layout/clock_buffer.pex.spice) is given below. With one 3.85 um gap for the whole row, set by the tracks over the flop, the comparator testbench at tt still gave t_sd = 1.46 ns (extracted) against 0.91 ns (schematic). Each strip now has its own pfet baseline just above the tracks that cross it, so the strobe chain's gap is 1.45 um. Its nodes still carry about 1.5 fF, and nearly half of that lies between a stage's gate line and its output link, which the stage's gain multiplies. The four long-channel inverters were shortened from 0.55 to 0.35 um to give the old timing on the extracted buffer. The comparator testbench with the extracted clock buffer now gives t_sd = 0.887 ns at tt and 1.404 ns at ss_cold, against 0.91 and 1.36 ns on the old schematic. The converter testbench with the clock buffer, delay line and switch extracted then reads 0.446 LSB after the fit and a largest code error of 3 LSB at tt, and 0.56 LSB and 2 LSB at ss_cold (114 LSB before). Its sampling edge comes 1.21 ns (tt) and 1.87 ns (ss_cold) after clk, and each run took about 22 CPU-minutes, over the 12 minutes a corner aimed at.

| Node | Wiring |
|---|---|
| ckb | 7.0 fF |
| dl_in | 1.8 fF |
| strobe | 1.2 fF |
| trk | 5.2 fF |
| trkb | 4.2 fF |
| sd1 to sd4 | 1.4 to 1.5 fF |
| sdb, sdd | 3.0 and 3.4 fF |

**Gate contacts of neighbouring gates too close.** Gates that share a contact column sit 0.44 um apart, where the kit's own poly contacts overlap in li and their nitride cuts come closer than 0.27 um. The devices are drawn without poly contacts, and each gate gets a narrow contact of its own, in one of two rows 0.65 um apart so that neighbours alternate. A strip with transmission gates needs a 2.8 um gap, because the gates of the nfet and the pfet of one column are contacted apart.

**Leaf ports read at half their place.** The core script reads each leaf's port labels from its .mag file and took every file to be in 5 nm units. Magic writes a cell with no half-grid geometry in 10 nm units and without a magscale line, which the redrawn switch was, so the core's trk and trkb routes ran to half the switch's coordinates, and the core had 20 Magic and 16 KLayout DRC errors and failed LVS. The script now reads the unit from the magscale line.

**First track window of the core testbench not settled.** In the first whole run of the clock core at ss_hot, the sampler script stopped on channel 1's first step, because the top plate was still slewing from its operating-point level when the input stepped. The step came 3 ns after the window's clock edge, and the drawn clock path at ss_hot opens the switch about 2.6 ns after that edge, so the plate had 0.4 ns to cover a level change of 0.4 V. Each level is now held for two windows, the first of which only settles the plates. The track phase rises later than it falls, because the non-overlapping buffer raises trk only once trkb has fallen, and at ss_cold it rises 4.3 ns after the clock edge (core_sampler, extracted). The input therefore steps 5.8 ns into the second window, which leaves 1.5 ns of tracking before the step at ss_cold and ends the 7 ns settling window 1.0 ns before track falls at ff_hot.

**Retiming flop powered up tracking.** At ff_hot the operating point left channel 1's retiming flop holding a one, so trk started high and the sampler script, which finds the track windows, refused the table. The flop is cleared by the first rising clk edge, so the core testbench writes each track phase as low for its first 6 ns.

## Model

**Noise that ignored its seed.** The first model drew its Gaussian noise through package functions that took the generator state as an `inout` argument. Verilator 5.046 lost the state written back into the channel's module variable, so every draw used the same state, and runs with different seeds gave identical records (model run at tt, +80 ps, seeds 1 to 3, SNDR 45.128 dB each). Each channel now holds its own generator functions, which update the state directly. Records now differ by seed, and a kT/C noise of 3 mV alone gives 43.20 dB against 43.17 dB predicted.

**Parameter names lost in static initializers.** A loop that declared `string name = parameter_name(k)` inside an initial block set the name only once, because such a variable is static, so every bit delay took bit_delay_s_0 and the delay of code 63 came out 25 ps short of code 64. Names are now looked up through a function.

**Noise-alone case that could not fail.** The logic testbench first held the code through noise alone with the comparator offsets of the calibration runs (+2.12 and -2.12 mV) against 0.5 mV of noise. Every word of a quiet input was then 128 on channel 1 and 127 on channel 2, the estimator's balance was exactly zero, and a controller with the activity floor removed still passed. The quiet iterations now run with no offset, so that noise alone flips the words on the mid-scale threshold. The testbench counts the quiet iterations whose balance is not zero and fails when fewer than half are, and the controller without its floor then fails 93 checks.

**Whole CI run over its budget with the calibration testbench.** With the calibration, logic and flow testbenches in place, one `.ci/run` on a clean clone of 9187531 took 2,339 s on 8 cores and 235 CPU-minutes (`time` around `.ci/run`, 2026-12-21), against 30 minutes and 200 CPU-minutes. The specification rows took 1,564 s and the planted faults 650 s of it. The calibration testbench costs about 5 CPU-minutes a corner, 3.4 of them its 128-code sweep, and the planted fault msb_driver_unit_size reruns it at all five corners, so together they add about 50 CPU-minutes, and the flow about 12. The budget is open in signoff/pending. The sweep could share the delay-line testbench's run only if benches shared results, which signoff does not allow, so what is left to cut lies in the sweeps' tolerances, the clock-skew testbench (19 CPU-minutes) and the choice of the benches that the faults rerun.

**Comparator testbench's trim at sf_cold.** At the crossed corner sf_cold the two trimming runs left -1.50 mV where +1 mV was meant, so the testbench stopped on its own check and gave no decision time. A third pass from the slope of the first two still missed (run cross_sf), and it was not committed. The likely cause and the case are given with the crossed-corner results, and the open items list it.

**Clock-skew testbench over its share of the run.** The mismatch run of both clock paths simulated 13 cycles a sample, because each channel sampled in its own first frame, five cycles apart as in the converter. It took 19.1 CPU-minutes for ten samples at tt. Both channels sampling at the same edge took 6.8 CPU-minutes (run skew_new), but every sample's skew came out 3 to 7% larger than before and the three-sigma figure 33.2 ps against 31.6 ps, because both switches then kick the shared input at once. Channel 1 now tracks from the second edge and samples at the fourth, and channel 2 tracks from the fifth and samples at the seventh, so neither clock path switches while the other samples. The run is 6.5 cycles long and took 12.6 CPU-minutes for ten samples at tt on a loaded machine, where the old testbench took 17.9 (runs skew_new2 and skew_old, side by side, delay line, switch and clock buffer extracted). Each sample moved by at most 0.19 ps, and the three-sigma figure went from 31.56 to 31.59 ps.

| Sample | Before (ps) | After (ps) |
|---|---|---|
| 1 | 7.364 | 7.339 |
| 2 | 23.746 | 23.763 |
| 3 | -4.071 | -4.110 |
| 4 | -3.177 | -3.144 |
| 5 | -5.917 | -5.975 |
| 6 | 10.656 | 10.673 |
| 7 | -3.772 | -3.604 |
| 8 | 4.847 | 5.033 |
| 9 | 9.284 | 9.284 |
| 10 | -0.032 | 0.022 |

**Looser tolerances in the calibration sweep.** The 128-code sweep of the calibration testbench spends three quarters of its time evaluating devices (ngspice's load time, 284 of 378 s on a loaded machine). With reltol 2e-4 in place of 1e-4 it took 10% less CPU time, but its delays moved by up to 1.6 ps and its steps by 0.36 ps rms. With 4e-4 it took 26% less, the delays moved by up to 2.9 ps and the smallest step fell from 2.10 to 0.98 ps (sweep deck of the calibration testbench at tt, runs swA and swB against cal_old). Either would eat most of model_delay_agreement's 3 ps, so the sweep keeps reltol 1e-4 and trtol 2.
