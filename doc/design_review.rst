Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and with small numeric models of the estimator. A second reading of the plan and the specification added cases S1 to S4, a reading of the first whole converter added L1 to L7, a reading of the whole build added F1 to F8, and faults found in the built design later added D1 and D2. The table keeps each finding, its severity, the fix, and the testbench or run that covers it. "Waits" means the part that covers it is not built yet and the case stands in the open-items list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 30 23

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A tone locked at exactly 15.1 MHz gives each channel only 160 phases, and the estimator's balance point then sits up to 21 ps from zero depending on the start phase. Dropping the pair that straddles an iteration boundary biases it by up to 8 ps more.
     - The calibration testbench uses the coherent bin nearest 15.1 MHz (3867 cycles in 8192 samples). The estimator counts 4096 complete pairs an iteration, including the pair whose later channel 2 word falls in the next iteration.
     - Calibration testbench at every corner (residual_skew_late, residual_skew_early, sndr): 1.0 to 1.9 ps and 45.0 to 45.1 dB (model, 2026-12-20). `make cal F=15.1e6 PHASES=16` on the tt parameters gave 5.9 to 19.6 ps over 16 start phases of the locked tone, against at most 1.33 ps on the coherent bin, and the datasheet records it. pytest of the SNDR code at both tones.
   * - R2
     - serious
     - No gate of clk, track and strobe enable opens the switch at the start of cycle 2 only, so the sampling instant would follow the controller's registers or the track window would be cut.
     - The controller requests track in cycles 9 and 0, and a transistor flop in the clock buffer retimes it to cycles 0 and 1.
     - Converter testbench: prints each channel's sampling-edge delay from clk and the strobes counted in each frame (8).
   * - R3
     - serious
     - At ss_cold a transmission gate to a 0.9 V common mode cannot turn on, so bottom plates could not return to vcm.
     - Split-capacitor switching. Each capacitor is two halves held on vrefp and vrefn while tracking, and every switch connects only to a reference.
     - Converter testbench at ss_cold and ss_hot (function_corners), run in CI.
   * - R4
     - serious
     - The controller's output path eats the DAC's half cycle, and d_cosim switches with no delay, so no testbench would see it.
     - The d_cosim model carries the corner's t_logic as output delay and the bridges its t_edge. The strobe is the falling clock edge delayed by t_sd in the clock buffer.
     - Converter testbench at every corner. The flow holds every output within t_logic of the clock edge (see S3).
   * - R5
     - serious
     - Delay weights set by device width drift between corners, about 8.5 ps at the 15 to 16 carry at ss_cold.
     - Every weight is a count of identical unit instances on stage outputs with equal edge rates.
     - Delay-line testbench at every corner (delay_monotonic, delay_max_step, delay_range).
   * - R6
     - serious
     - The preamplifier's input capacitance against a cap-low array gives a 3.15% top-plate parasitic at ff_cold and a 3.6 LSB gain error.
     - The preamplifier's Cgd is neutralised by cross-coupled devices, and the budget is held at every corner with ff_cold as the worst.
     - Converter testbench prints each channel's gain error and runs at ff_cold, where the schematic run gave 3.1% and a raw error of 3 LSB (row 4 LSB). The preamplifier's input capacitance is 43 to 44.5 fF a side against a 35 fF share of the budget, which is open.
   * - R7
     - serious
     - CI came to about 43 minutes on 8 cores.
     - One code-stepping transient for the delay curve, the 3 mV bound for the offset difference in the calibration testbench, and each testbench timed when first run.
     - The testbench times and the CI wall time in the README. The calibration testbench takes one 128-code transient and about 5 CPU-minutes at tt with its model runs. The converter testbench runs longer than 8 minutes at tt and is reported there.
   * - R8
     - minor
     - Levels at (c - 128) x 6.25 mV sit on code thresholds.
     - Levels at (c - 127.5) x 6.25 mV and ideal code floor(128 + vin / 6.25 mV).
     - pytest of the staircase check, in which an ideal converter scores 0.
   * - R9
     - minor
     - Taking the complement for the negative array turns "neither up nor dn" into both, which shorts vrefp to vrefn.
     - The negative array takes up and dn swapped, and the controller never raises both.
     - Assertion in the SAR register, printed as an error line in the converter run's log. The converter testbench prints the mean vrefp current (iref_ua).
   * - R10
     - minor
     - No bootstrap can keep every terminal pair within vdd, because the gate reaches vin + vdd.
     - The rule is gate to channel and drain to source.
     - Sampler testbench prints the largest gate and drain stress over the switch and bootstrap devices. A transient at the start of track of 1.85 V at tt and 2.01 V at ff (over vdd at both) is open.
   * - S1
     - serious
     - Slow DAC and preamplifier settling misses the hardest decisions after the 64 LSB step, yet no staircase level lies there, so a 38 dB converter passes both function rows.
     - Staircase levels at codes 66 and 189, and a project row that holds the fitted error to 1.25 LSB at all five corners.
     - Converter testbench and the row function_linearity_corners at every corner. The project row dac_settling holds the DAC and preamplifier to the plan's 1.5 mV at the first strobe after the move at every corner (settling testbench, 0.22 to 1.34 mV in the CI run of 5c08102), and the planted fault msb_driver_unit_size (MSB drivers at the unit size) raises it to 85 mV at tt. The model settles each DAC move with the time constant and window that the calibration testbench measures at the corner.
   * - S2
     - serious
     - With no signal the loop walks its code at random, about 44 codes rms after 0.5 s.
     - The estimator also sums abs(e1) + abs(e2) and holds the code when that sum is below a threshold (a mean of 8 LSB).
     - Logic testbench (logic_bench): the full-size loop with the tt noise holds its code through 50 iterations of noise alone, with the input quiet.
   * - S3
     - serious
     - The routed controller is never held to the interface delays that the converter relies on, so positive slack can hide a shrunk settling window.
     - Comparator inputs constrained to arrive at T/2 + t_sd + 1.0 ns, the decision budget of F1, and clock-to-output delay held within t_logic at each corner, in the slack rows.
     - Flow testbench (flow_setup_slow, flow_setup_fast). The lower bound on the outputs is the clock edge, not t_sd: since the strobe enable latch (L2) t_sd exceeds t_logic at tt and at the fast corners, so no delay would lie between them, and an early change can no longer cut a strobe short. The 60 registers that drive outputs get an early clock beside the clk pin, because no balanced tree of the kit's buffers over 160 sinks meets t_logic. The figures of the last run are in the README.
   * - S4
     - serious
     - The clock paths have no mismatch run, so a 40 ps sigma between the channels' instants would pass every row.
     - A fixed-seed mismatch testbench of both complete clock paths at code 64, with three sigma of the difference held to 80 ps.
     - Clock-skew testbench, 10 fixed-seed samples at tt, and the project row clock_skew_mismatch (three sigma at most 80 ps).
   * - L1
     - serious
     - The first CI run took 3,984 s on 8 cores, about 330 CPU-minutes, with the converter testbench at 40 to 46 minutes a corner and the delay sweep at 20. It could not land on a 2-core machine.
     - The converter testbench uses KLU, a 200 ps step and trapezoidal integration, and each channel converts four levels of its own and the two after the 64 LSB step in 6 frames (three of its own in 5 frames since 668f540). The delay sweep steps one code a cycle on the line alone, with a 1 ns largest step. The clock-skew testbench takes each channel's first frame. The delay sweep and the clock-skew testbench integrate trapezoidally, and CI runs both configurations side by side. A whole CI run on a clean clone then took 1,755 s on 8 cores and 170 CPU-minutes with every leaf of the clock core extracted (2026-12-20). With the calibration, logic and flow testbenches added, the run took 2,339 s and 235 CPU-minutes (commit 9187531, 2026-12-21), which is open. The figures before and after each change are in the design notes.
     - The README's run section: each testbench's CPU time at tt, the total CPU time and the wall time of a whole CI run on a clean clone.
   * - L2
     - serious
     - t_sd was held below t_logic, so at ss_cold the saturated preamplifier did not recover from the 64 LSB step in its 2.0 ns window (codes 66 and 189 read 63 and 192, 1.70 LSB fitted).
     - A latch in the clock buffer passes strobe enable only between strobes, so t_sd is free of t_logic and now 0.91 ns at tt and 1.36 ns at ss_cold. A PMOS equalizes the preamplifier outputs from the strobe's fall until the DAC has moved. The comparator testbench strobes from the clock buffer and decides 1 mV right after a 64 LSB move of the real DAC.
     - function_linearity_corners at every corner (0.58 LSB at ss_cold in the CI run of 2026-12-20, 0.63 LSB worst at ff_cold), and comparator_decision with overdrive recovery.
   * - L3
     - moderate
     - The bootstrap stress was taken with trk and trkb switching together and without the stack's top device, and a printed figure with no row let a regression pass.
     - The sampler testbench drives the switch from the clock buffer and measures every device of both sides. The real non-overlap dragged the bottom plate 0.4 V below ground, which a resized bootstrap mends. The project row bootstrap_stress holds the largest excess over vdd to 0 mV.
     - bootstrap_stress at every corner, with cbp - mida counted as MNPA's gate-to-source voltage. The later mechanisms are under F4.
   * - L4
     - moderate
     - The comparator's input capacitance against the array's share of the 2.5% top-plate budget gave a gain error of 3.1% at ff_cold, and 3.6% once the input pair was lengthened for offset, with the raw code error at the 4 LSB limit.
     - The DAC unit grew from 2 to 2.3 um square, about 3.1 pF a side, with drivers 1.3 times wider. With the extracted switch the gain error was still 3.3 to 3.6% at the ff corners, and F8 brought the top plate within its budget.
     - Converter testbench's printed gain error at ff_cold, and function_corners.
   * - L5
     - serious
     - The references settled only because the converter testbench fed them through an ideal 10 ohm, and the vrefn decoupling sat on vdd.
     - The IP takes each reference from a pad with up to 2 nH of bond wire and 100 nF off chip. Each array filters each reference through 20 ohm into 40 pF from vss (an inverted NMOS on vrefp, an accumulated PMOS with its well on vss on vrefn). The converter testbench models the bond wire and package at every corner.
     - function_typical, function_corners and function_linearity_corners at every corner. The testbench prints the largest excursions of the filtered rails.
   * - L6
     - minor
     - The bridges drove the MSB drivers' gates (about 40 fF) directly.
     - Two local inverters in front of every bit's drivers, sized up for bits 6 and 5.
     - Converter testbench at ss_cold.
   * - L7
     - minor
     - The delay line was shown monotonic on nominal devices only.
     - The configuration benches/corners.toml adds the delay rows over ten fixed-seed mismatch samples at tt, run by `make corners`.
     - The delay rows over ten mismatch samples at tt, outside CI, on the extracted line: smallest step 0.694 ps, largest 3.899 ps with the 0.15 um unit capacitor (run l7-2 of benches/corners.toml, 2026-12-20), against 0.34 and 4.94 ps with the earlier 0.3 um capacitor (`make corners`).
   * - F1
     - serious
     - The controller's constraints gave the comparator the whole 1.5 ns of the specification's decision row, so a decision was due 6.03 ns after the edge at the slow corner and flow_setup_slow failed by construction. The eighth decision also passed a gate into the dout register in the cycle it arrived.
     - One interface budget a corner. The project row comparator_decision_budget holds the decision at comp to 1.0 ns at every corner, and the flow, the model and the converter testbench take that number from the row. The eighth decision is staged in an internal register and reaches dout a cycle later, the skew loop reads the stage, and lms_code has a port register of its own. The estimator's sums and its code step were split so that no path depends on a long carry.
     - Flow testbench (flow_setup_slow and the other flow rows) and comparator_decision_budget at every corner. flow_setup_slow missed by 0.014 ns after twenty-four attempts on the new budget, with t_logic at 1.5 ns typed into the constraints. Once the constraints took t_logic from the locked corners (1.6 ns at ss_cold), every flow row was met, with 0.046 ns of setup slack at the slow corner in the clean-clone CI run of 31a6701 (design notes).
   * - F2
     - moderate
     - The comparator's decision was timed on outn for the negative input and into 12 fF, while the controller reads only outp (comp) with about 16 gate inputs on it, and the constraints drove comp from a buf_4.
     - An output inverter a side (3 um pfet, 1.5 um nfet) drives the controller's pin. The comparator and decision testbenches time both edges at outp into 50 fF. The constraints drive comp from an inv_2, and take the input delay at its input, because the budget already holds the comparator's own inverter.
     - Comparator testbench (comparator_decision, comparator_decision_budget) at every corner, and the calibration testbench's decision deck: 0.720 ns at ss_cold and 0.729 ns at ss_hot (runs cmp_ssc and cmp_ssh, 2026-12-21).
   * - F3
     - moderate
     - About 0.49 ns of the strobe delay at ss_cold came from drawn wiring, which has no corner in the sign-off runs.
     - The strobe delay is set by MOS and MIM loads on two nodes of a shorter chain from clk, and the buffer was redrawn. The schematic buffer is now 7.6 to 8.1% faster than the extracted one at every corner, and t_sd is 0.894 ns at tt and 1.470 ns at ss_cold.
     - Comparator testbench on the schematic and the extracted buffer at every corner. With t_sd cut by 15% (1.242 ns) in a patched copy, the comparator decided in 0.632 ns and the converter at ss_cold gave a raw code error of 2 LSB and 0.70 LSB after the fit (runs margin2_comparator_ss_cold and margin2_converter_ss_cold, design notes).
   * - F4
     - moderate
     - bootstrap_stress read 60.7 mV at ss_cold, from the bottom plate floating between MN1 and MN3 and from the final track inverter kicking trk below ground, and the row also counted capacitor and junction voltages.
     - The bottom plate is released from the switch gate through an inverter on the discharge stack, so it never floats. The track drivers are sized for their loads, and trkb runs on the switch's outer column. The row holds each MOS's gate-to-source, gate-to-drain and drain-to-source voltage, and capacitor and junction voltages are printed apart against their 5.0 V ratings.
     - Sampler testbench at every corner: 31.3 to 37.4 mV over vdd (run samp_all, switch and clock buffer extracted), open after three further attempts in signoff/pending.
   * - F5
     - minor
     - The model accepted a decision up to T/2 - t_sd - 0.1 ns after the strobe, and the converter testbench's bridge sampled comp with no setup, while the routed controller catches less.
     - The model's decision window is the 1.0 ns budget. The converter testbench captures each decision exactly 1.0 ns after its strobe, so a later decision leaves the previous one in its place.
     - Calibration testbench (decision_window_ns = 1) and converter testbench at every corner.
   * - F6
     - serious
     - The clean-clone CI run took 235 CPU-minutes, too much for a 2-core machine.
     - The clock-skew testbench samples each channel in a short frame of its own (12.6 against 17.9 CPU-minutes for ten samples, each sample within 0.19 ps, runs skew_new2 and skew_old), and the sampler testbench takes a 20 ps largest step (0.87 against 2.7 CPU-minutes a corner, runs samp_all and samp_tt5, and 0.1 mV and 0.1 MHz apart at tt against a 5 ps step). Looser tolerances in the calibration sweep moved its delays by up to 1.6 ps and were left out. CI no longer runs more simulations than cores: the clock core's configuration runs on one core beside the converter's, and the calibration testbench runs its decks one after another. The planted fault msb_driver_unit_size reruns the settling testbench of the new dac_settling row (2.6 CPU-minutes over five corners) instead of the calibration testbench (about 26), and the delay sweep's code arrives with the input's rise (11% fewer time points, steps within 0.1 ps rms). The converter testbench takes three levels of its own a channel instead of four (15% fewer time points at tt, the same codes at the levels kept), and the layout build draws the cells and leaves DRC, extraction and LVS to sign-off, with CI building side by side (19 s against 94 s).
     - The README's run section. The clean-clone CI runs of 668f540 and 305228e took 174.3 and 182.5 CPU-minutes and 1,508 and 1,575 s on 8 cores, against 200 CPU-minutes and 30 minutes. Earlier runs at the machine's slower speeds took 203.4 to 217.3 CPU-minutes and 1,937 to 2,114 s (899d8eb, 98f1637, c3e2015), and the machine's speed moves by more than the margin left, which the README states.
   * - F7
     - minor
     - The datasheet copied the sign-off status, which reads "on the schematic" for the model's rows, and the README and the open items disagreed on an attempt count.
     - The datasheet's results table has a source column taken from the testbench of each row, and `make datasheet` on a fresh clone names the command that makes the run it needs.
     - pytest of the datasheet script; `make datasheet` on the CI run.
   * - F8
     - moderate
     - function_corners was met with no margin (4 LSB at ff_cold) from a gain error of up to 3.4% against the 2.5% top-plate budget.
     - The comparator's input pair has half its area (offset sigma 2.68 mV against the 3 mV row) with smaller neutralising devices, so the top-plate share is 2.11 to 2.46% over the corners. The sampler's bandwidth at ss_hot is 179.6 MHz.
     - Comparator testbench (top_share_rising_pct and top_share_falling_pct) and converter testbench at every corner (function_corners, gain error printed a channel). In the clean-clone CI run of 1d5f3ce the gain error is 1.2 to 1.8% a channel and the raw code error 2 LSB at every corner.
   * - D1
     - moderate
     - Code lines fed through 300 ohm from ideal sources understated segment steps by up to 0.8 ps.
     - The port register's output stage and route estimate drive each line, swept at reltol 3e-5.
     - Delay-line testbench, every corner.
   * - D2
     - minor
     - The README's staircase figures named no levels, and the controller's supply was not stated.
     - The levels (codes 16 to 241) and the shared vdd are stated.
     - README results and controller interface.
