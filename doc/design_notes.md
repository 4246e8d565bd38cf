# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named.

## Bootstrapped switch

**Gate-discharge device over-stressed.** With a single protection NMOS (gate at vdd) above the discharge device, the protection device's drain-to-source voltage reached 2.0 V at tt while tracking a 1.3 V input, because its source cannot rise above vdd less a threshold while the boosted gate sits near 2.9 V. The stack is now three high. The top device's gate is on the bootstrap capacitor's top plate, so its source follows the boosted gate, and the largest drain-to-source voltage in the stack fell to 1.30 V.

**Track-start transient above vdd.** At the start of track the capacitor's top plate is pushed about 20 mV above vdd while the switch gate dips about 30 mV below ground, so the top-plate PMOS sees 1.85 V for about 40 ps at tt (3% over vdd) and 2.01 V at both ff corners (2% over their 1.98 V). A faster bottom-plate discharge device lowered it from 1.88 V. It is still open and printed by the sampler testbench as `gate_stress_max_v`.

**Tracking bandwidth short of its budget at ss.** A 12 um switch gave 171 MHz at ss_hot, which met the 160 MHz limit but not the 250 MHz budget. The switch resistance dominated the 0.9 ns time constant, so the switch was widened to 20 um with a 350 fF bootstrap capacitor, which gave 214 MHz at ss_hot. The DAC's bottom-plate drivers are in the tracking path too, and are the next place to look.

## Delay line and clock buffer

**Solver scatter read as non-monotonic codes.** With default transient tolerances the 128 sampling-edge delays scattered by 5 to 10 ps, which gave negative steps that the circuit does not have. The delay-line testbench runs with reltol 1e-4 and trtol 1, which brought the scatter to about 0.1 ps at about six times the run time (20 minutes a corner).

**Timestep too small at a clock breakpoint.** A maximum step below the print step stopped ngspice at a clock breakpoint. The maximum step is left equal to the print step.

**Strobe delay above the logic delay.** The first strobe chain of four long-channel inverters gave t_sd = 0.78 ns at tt, above the 0.75 ns t_logic, so strobe enable could have cut a strobe short. Two inverters give 0.45 ns at tt. At ss_cold t_sd is 0.70 ns against the planned 1.0 ns, which leaves about 2.1 ns of DAC settling instead of 2.4 ns.

**Strobe enable held the strobe delay below the logic delay.** strobe_en changes t_logic after a rising edge. Gated straight into the strobe NAND, it would cut the last strobe of a conversion short and pass a runt strobe ahead of the first whenever t_sd exceeded t_logic, so t_sd had been held to 0.70 ns at ss_cold. That left about 2.0 ns for the DAC and preamplifier, and the converter testbench at ss_cold read 63 for code 66 and 192 for code 189 (1.70 LSB after the fit). Strobe enable now passes through a latch that is transparent only while the delayed clock is low, so it reaches the NAND only between strobes. With four 0.55 um inverters, t_sd is 0.91 ns at tt, 1.36 ns at ss_cold and ss_hot, 0.62 ns at ff_cold and 0.71 ns at ff_hot (comparator testbench, schematic). The settling window at ss_cold is then 2.6 ns, and the decision window is at least 1.66 ns at every corner. The last strobe keeps its full width of 3.15 to 3.18 ns at every corner. With this change alone, the converter testbench at ss_cold read 65 for code 66 and 190 for code 189, and 0.60 LSB after the fit (schematic).

## Comparator

**Decisions of the wrong sign.** The first-stage tail of the double-tail latch (4/0.15) emptied both integration nodes before the inverted strobe had enabled the second stage, so coupling from those nodes, not the input, decided. A weaker and longer first-stage tail (1/0.5) and a wider strobe-inverter NMOS fixed it.

**Miller capacitance on the top plates.** The preamplifier's input capacitance was 120 fF at ff_cold, mostly Cgd multiplied by the gain. A cross-coupled device on each side, gate on the input and drain tied to source on the opposite output, cancels the gain term. The input capacitance is now 43 to 44.5 fF a side, still above the 35 fF share of the top-plate budget, because the input pair's area is set by offset.

**Preamplifier too slow to recover after the 64 LSB step.** The first whole-converter run at tt read 63 for the level of code 66 and 192 for code 189, which left 1.37 LSB after the gain and offset fit against the 1.25 LSB limit (2.54 LSB at ss_cold). A short testbench of the switch, DAC and comparator showed the top plates settled to +2.6 mV while the preamplifier output was still -37 mV. The 0.2 V a side of the step saturates the preamplifier, and its 22 kohm loads on about 50 fF (1.1 ns) could not recover in the 2.1 to 2.8 ns before the next strobe. The loads were cut to 14 um (about 0.5 ns with four-finger input devices), which decides that case correctly at tt and ss_cold. The preamplifier gain fell from about 10 to about 6, and the offset sigma rose from 2.11 to 2.38 mV over 30 samples at tt.

**Preamplifier still saturated at the strobe after a 64 LSB move.** With t_sd at 1.35 ns, the comparator testbench, which now decides 1 mV right after a 64 LSB move out of saturation on the other side, still decided the wrong sign at ss_cold. A short deck of the DAC and comparator at ss_cold (schematic) showed the top plates within 1 mV 1.8 ns after the select edge, while the preamplifier output was still 2 mV (input-referred) short at the strobe, 3.0 ns after the edge. It needed 3.4 ns, which no t_sd inside the 1.5 ns decision window gives. A PMOS now shorts the preamplifier outputs from the strobe's fall for about 1.7 ns at ss_cold, timed by six long-channel inverters from the strobe, so the outputs settle from zero instead of from their full swing. The 1 mV decision after the move then takes 0.50 ns at ss_cold and 0.24 to 0.50 ns over the five corners (comparator testbench, schematic).

**Comparator testbench blind to recovery.** The testbench decided 1 mV inputs that followed other 1 mV inputs, with the strobe at an assumed two thirds of t_logic, so it passed at every corner while the converter failed at ss_cold. It now strobes the comparator from the clock buffer and moves the DAC itself by 64 LSB, from -399 mV in one copy and from +399 mV in another. Because the array's gain error leaves 6 to 12 mV instead of 1 mV after a nominal move, two trimming runs set the level before the move, and the run stops if the level at the strobe misses 1 mV by more than 20 uV.

**Offset sigma above 3 mV once the clock buffer was in the testbench.** Strobing the offset testbench from the clock buffer put its devices ahead of the comparator's in the netlist, which changed the comparator's mismatch draws. Over the new 30 samples at tt, sigma was 3.45 mV, with samples at 7.8 and 9.7 mV. The old testbench with an idle clock buffer added gave the same offsets within 0.1 mV, so the rise came from the draws and not from the testbench or the equalizer. In the 9.7 mV sample the input pair's thresholds differed by 7.0 mV. In another sample the latch's second-stage devices differed by 27 to 35 mV, and only the preamplifier gain of about 6 divides them. Because the equalizer now handles recovery, the loads went back to about 22 kohm (22 um, gain about 10), the input pair was lengthened to 0.45 um, and the second-stage devices were doubled in width. Sigma is now 2.46 mV over 30 samples at tt (schematic). The input capacitance rose from 48.6 to 64.1 fF a side at tt, measured small-signal at vcm with the strobe low (the 43 to 44.5 fF above came from another method). In the converter testbench the gain error is now 2.90% at tt, 2.33% at ss_cold (2.05% before) 3.61% at ff_cold and 3.57% at ff_hot, where the largest raw code error reaches the 4 LSB limit (schematic). This margin is still open.

**Timestep too small at ff.** With a 2 ps transient step, ngspice stopped at the strobe's falling edge at both ff corners. The comparator testbench uses 4 ps.

## Controller and co-simulation

**Output vector too wide for the shim.** The d_cosim shim of vlnggen handles no port wider than 32 bits, so a 71-bit output vector failed to compile. The wrapper now has three output ports, declared in the order in which Verilator lists them, so the SPICE bracket still reads as one vector from bit 70 down to bit 0.

**Assertion hung ngspice.** A failing `assert ... else $error` left ngspice waiting on a lock, because the shim frees the Verilator context after setup. The assertion now prints a line that begins with `Error:`, which ngspice passes to its log and the sign-off log scan reports.

**Assertion at the reset edge.** In Icarus, up and dn are unknown at the first edge, so the up-and-dn check fired. It is gated by rst_n.

## Measurement scripts

**A switch that does not track stopped the sampler script.** With the bootstrap capacitor a tenth of its size, the output at ss_hot moved only 1.4 mV after a step and the script stopped with an error, which is no measurement. The script now settles each step toward the level that the source settles to, and times a switch too slow to reach e^-3 inside the window from the error left at its end, so such a switch reads as a bandwidth near zero. In the first whole CI run the same fault stopped the script again at ss_cold, because the stuck output happened to sit within half a step of the next level. Such an output is now timed from what is left of the step at the window's end.

**Hold-time level change read as a step.** The sampler bandwidth script took the input's change of level during hold for a tracking step and found no output movement. The testbench now moves the level with a 25 ns ramp in hold, and the script takes a step only where the source was flat for the nanosecond before.
