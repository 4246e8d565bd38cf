# invar-twin

invar-twin is a two-channel time-interleaved 8-bit SAR ADC for SKY130. It converts at 32 MS/s aggregate from a 1.8 V supply and serves as the baseband digitizer of a sub-GHz receiver. Each channel converts at 16 MS/s in ten cycles of a 160 MHz clock, and channel 1 samples five cycles after channel 2.

The converter calibrates its own timing skew in the background with no reference channel. The controller compares each channel 1 sample with the channel 2 samples before and after it. A sign-LMS loop then tunes a 7-bit delay line in channel 1's sampling clock until the two mean distances agree, while channel 2's identical delay line stays at mid-code. The estimator follows *Time Interleaved C-2C SAR ADC with Background Timing Skew Calibration in 65nm CMOS* (L. Wang, Q. Wang, A. Chan Carusone), Section IV, and the delay line its Section V.A.

```
 clk 160 MHz ──┬────────────────────────────────────┬──────────────────────────────┐
               │                                    │                              │
 vinp,vinn ─┬─ ch1: retime flop ─ delay line (0..127) ─ buffer ─ bootstrapped pair ─ DAC ─ preamp ─ latch ─┐
            └─ ch2: retime flop ─ delay line (64) ───── buffer ─ bootstrapped pair ─ DAC ─ preamp ─ latch ─┤
                                                                                                         │
 controller (SystemVerilog): phase generator /10, SAR registers x2, skew estimator, sign-LMS  ◄──────────┘
            └─► track, strobe enable, DAC selects, delay codes, dout
```

## Results

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME (signoff 1.6c, commit 31a6701, 2026-12-22). The delay line, the bootstrapped switch and the clock buffer were simulated from their extracted layouts, the DAC and the comparator from their schematics, and the calibration rows come from the real-number model with the controller's RTL, built from block runs at the same corner. The converter rows come from five levels a channel between codes 16 and 241. "Where" gives the corner of the worst figure. Rows marked open stand in signoff/pending with their reasons. doc/datasheet.md gives the same run's figures at each corner, with its curves and the source of each row.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| comparator_decision | at most 1.5 ns | 0.730 ns | ss_hot | met |
| comparator_decision_budget (project row) | at most 1.0 ns | 0.730 ns | ss_hot | met |
| comparator_offset_sigma | at most 3 mV | 2.27 mV | tt, sigma of 30 samples | met |
| delay_monotonic | at least 0 ps | 2.057 ps | ff_cold | met |
| delay_max_step | at most 5 ps | 4.420 ps | ss_cold | met |
| delay_range | at least 200 ps | 280.0 ps | ff_cold | met |
| sampler_bandwidth | at least 160 MHz | 179.6 MHz | ss_hot | met |
| residual_skew_late | at most 8 ps | 2.26 ps | ss_cold | met (model) |
| residual_skew_early | at most 8 ps | 2.47 ps | ss_cold | met (model) |
| sndr | at least 43 dB | 45.00 dB | ff_hot | met (model) |
| model_delay_agreement | at most 3 ps | 0.90 ps | ss_hot | met |
| power | at most 1.5 mW | 0.863 mW | tt | met |
| function_typical | at most 1.25 LSB | 0.234 LSB | tt | met |
| function_corners | at most 4 LSB | 2 LSB | every corner | met |
| logic_bench, logic_bench_checks | 0 failures, at least 1000 checks | 0 failures of 108,837,397 checks | once | met |
| logic_reset | 0 | 0 | once, Icarus | met |
| flow_route | 0 | 0 | once | met |
| flow_setup_slow | at least 0 ns | 0.046 ns | ss_n40C_1v60 | met |
| flow_hold_slow | at least 0 ns | 0.199 ns | ss_n40C_1v60 | met |
| flow_setup_fast | at least 0 ns | 0.017 ns | ff_n40C_1v95 | met |
| flow_hold_fast | at least 0 ns | 0.095 ns | ff_n40C_1v95 | met |
| sndr_stretch | at least 46 dB | 45.00 dB | ff_hot | missed (stretch, gates nothing) |
| residual_skew_late_stretch, residual_skew_early_stretch | at most 4 ps | 2.26 and 2.47 ps | ss_cold | met (stretch) |
| dac_settling (project row) | at most 1.5 mV | 1.44 mV | ss_hot | met |
| function_linearity_corners | at most 1.25 LSB | 0.366 LSB | ss_cold | met |
| clock_skew_mismatch | at most 80 ps | 24.7 ps | tt, 3 sigma of 10 samples | met |
| bootstrap_stress | at most 0 mV | 37.4 mV | ff_cold | missed, open |
| core_sampler_bandwidth (clock core) | at least 160 MHz | 178.8 MHz | ss_hot, whole core extracted | met |

The clock core's own configuration ended in SIGNOFF PASS: zero DRC errors in Magic and the PDK's KLayout deck, an LVS match, and the planted layout fault caught by LVS. The converter configuration ended in SIGNOFF OPEN, with its one failing row, bootstrap_stress, in signoff/pending, and all four of its planted faults caught.

The converter gives 8 strobes a conversion on both channels at every corner. After a 64 LSB move the DAC and preamplifier come within 0.22 to 1.44 mV of their final level, referred to the input, by the next strobe, against the plan's 1.5 mV (dac_settling, settling testbench). The gain error is 1.1% to 1.8% a channel, within the 2.5% top-plate budget, and the raw code error is 2 LSB at every corner over the testbench's levels (codes 16 to 241). The top codes can clip at ff_hot. The comparator's top-plate share is 2.1% to 2.5% of the array (comparator testbench). The filtered references move by at most 19 mV (vrefp) and 59 mV (vrefn) over the run. The strobe delay's device loads raised the power from 0.54 to 0.89 mW at tt (design notes).

bootstrap_stress holds each MOS's gate-to-source, gate-to-drain and drain-to-source voltage of the switch and its bootstrap to vdd. It reads 31 to 37 mV over vdd, as transients of tens of picoseconds where an edge couples into a node held through finite on-resistance, and three further attempts are recorded against it in signoff/pending and the design notes.

`make corners` was run once in a working tree, not a fresh clone, on 2026-12-20, before the clock buffer was extracted and the delay line's unit capacitor was shortened, and has not been run whole since. Over ten fixed-seed mismatch samples at tt, the delay sweep on the present extracted line with its code lines driven by the port registers' output stage (`signoff sim benches/corners.toml delay_line --corner tt`, run dl_mm, 2026-12-22) gives a smallest step of 0.996 ps and a largest of 5.285 ps (sample 10, code 15 to 16), above the 5 ps limit, with 3.03 to 4.60 ps in the other nine samples. That miss stands in the open items. The crossed corners are in doc/crossed_corners.md.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every figure against the specification's locked limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is in the open-items list, signoff/pending, which CI prints at the end of each run. That list holds every row not met yet with its best figure, and every part of the specification not built yet.

There are two configurations. signoff/invar_twin.toml holds every row of the specification and simulates the delay line, the bootstrapped switch and the clock buffer from their extracted layouts, and the comparator and the DAC from their schematics. signoff/clock_core.toml judges the drawn clock core alone: DRC, LVS, extraction and the tracking bandwidth of both channels through their drawn clock paths.

## Using it

You need ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with NumPy and pytest (and matplotlib for `make datasheet`), the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`.

| Command | What it does |
|---|---|
| `make all` | Builds the controller into build/rtl/invar_twin_cosim.so for d_cosim, the model (`make model`) and the drawn clock core (`make layout`); the three are independent, so `make -j` builds them side by side |
| `make model` | Builds the real-number model around the controller's RTL into build/model/invar_twin_model with Verilator |
| `make cal` | Runs the model at tt and prints the code trajectory, the residual skew and the SNDR (see Model below) |
| `make layout` | Draws the delay line, the clock buffer, the bootstrapped switch and the clock core from layout/*.tcl into build/layout (about 15 s); `signoff run signoff/clock_core.toml` checks the drawn core's DRC and LVS and extracts it |
| `make typical` | Runs the whole converter on transistors at tt and prints both channels' codes against the ideal |
| `make corners` | Runs every testbench at every corner, the comparators' and clock paths' mismatch runs, and the delay sweep over ten mismatch samples at tt (benches/corners.toml), and prints one table |
| `make crossed` | Runs the comparator, sampler and delay-line testbenches at five crossed corners (benches/crossed_corners.toml); the results are in doc/crossed_corners.md |
| `make test` | Runs the pytest tests of the measurement scripts (the test command of CI) |
| `make signoff` | Runs `signoff run signoff/invar_twin.toml` over every testbench at every corner |
| `make datasheet` | Writes doc/datasheet.md and its plots from the last whole sign-off run in build/signoff/invar_twin (`RUN=` names another run folder); needs matplotlib |
| `make flow` | Runs the controller through OpenROAD-flow-scripts on sky130_fd_sc_hd into build/flow and prints its route violations and its setup and hold slack at the slow and fast corners |
| `make reset-test` | Runs the controller's reset test in Icarus and prints the outputs still unknown after reset |
| `sh scripts/logic.sh` | Builds and runs the logic testbench of the controller and the reset test, and prints `failures`, `checks` and `reset_unknown_outputs` |

CI runs `.ci/run`, which checks for the tools, builds with `make all`, runs `make test`, then runs `signoff run` whole on signoff/invar_twin.toml and signoff/clock_core.toml (the clock core's on one core beside the converter's), and prints signoff/pending.

## References

vrefp (1.3 V) and vrefn (0.5 V) must each come in on a pad from an off-chip source, with at least 100 nF of decoupling at the package and at most 2 nH and 1 ohm of bond wire and pad. Each channel's DAC filters each reference through its own 20 ohm into 40 pF to vss, which damps the bond wire and recovers from a DAC move in about 0.8 ns. The converter testbench feeds both references through that model (1 ohm source, 100 nF, 2 nH, 0.5 ohm).

## Drawn clock core

The clock core holds both channels' delay lines, clock buffers and bootstrapped switches, mirrored about the axis between the channels, with the clock entering on the axis. Each leaf is its own Magic cell drawn by a Tcl script in layout/ from the PDK's device generators. The delay line's 128 unit loads lie in four rows of 32 in one orientation, with a dummy unit at each row end, and each bootstrap capacitor sits beside its switch. The clock buffer is one row of shared-diffusion strips, 35.75 um by 15.8 um, with its nets on metal1 tracks between the nfets and the pfets, and the MIM load of its strobe delay above the devices.

![Drawn clock core](doc/clock_core.png)

## Model

The model is the controller's own RTL with two real-number channels, built by Verilator. Each channel samples the tone at its computed instant, which is the rising edge that starts cycle 2 plus the delay of its decoded code lines less the delay of code 64, and for channel 1 the skew under test. The sampler tracks as a first-order network over the 12.5 ns window, so the held value carries what is left of the previous sample. Each DAC move settles with settle_tau_s for settle_window_s before the next strobe, and the comparator adds its offset and Gaussian noise and decides in comparator_decision_s + comparator_tau_s ln(1 mV / |v|). A decision later than decision_window_s (the 1.0 ns decision budget) is not taken, and the controller then reads the comparator's previous decision, which its SR stage still holds. kT/C noise is added to every sample. The noise follows `+seed`.

The parameter file holds one `name = value` a line in SI units, with every name of the calibration interface. The model stops with an error on a missing, unknown, repeated or unparsable name. tests/cases/model_params_tt.txt holds rough tt figures for tests.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +trajectory=FILE | required | one line `iteration code skew_ps` an iteration |
| +record=FILE | required | the 8192 words after the last iteration, one line `channel code` each |
| +skew_ps | 80 | channel 1's skew before calibration |
| +freq_hz | 15.1055e6 | tone, moved onto its coherent bin of 8192 samples when within 0.01 bins |
| +amplitude_dbfs, +phase_deg | -1, 0 | tone amplitude and start phase |
| +offset_ch1_mv, +offset_ch2_mv | 2.1213, -2.1213 | comparator offsets |
| +iterations | 100 | iterations before the record |
| +seed | 1 | noise seed |
| +cal_en | 1 | 0 freezes the code |

`make cal` runs the model on build/cal/model_params_tt.txt, which the calibration testbench writes at tt. You can point it at another file with `PARAMS=`, for example `make cal PARAMS=tests/cases/model_params_tt.txt`. `F=` sets the tone and `SKEW=` the starting skew (`make cal F=15.1e6 SKEW=-60p`). With `PHASES=16` it runs 16 start phases within one 2.25 degree step of the tone, three at a time, and prints each residual and the worst. The runs are kept in build/cal/runs.

The logic testbench runs two converters at once. One has 32-pair iterations, no noise and fast settling, so every word must equal the ideal code of its held sample, and it is driven to both ends of the code range, frozen with cal_en, and reset in the middle of an iteration. The other has the full 4096 pairs and the tt noise, and after six iterations of the tone it must hold its code through 50 iterations of noise alone. Checkers compare the frame phases, the DAC moves, the strobe count, the words, the delay lines and the estimator's sums and steps with their own reference every cycle.

## Calibration testbench

The calibration testbench (scripts/calibration.py, with the delay-line testbench for its sweep and its other decks in benches/calibration) runs at each corner. It simulates the blocks through signoff's header and netlist, builds the model's parameter file from them, and runs the model from +80 ps and -80 ps on the coherent tone of 3867 cycles in 8192 samples (15.1055 MHz) at -1 dBFS, with the comparators' offsets 1.41 times 3 mV apart.

| Parameter | Taken from | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| segment delays | 128-code sweep of the extracted delay line with the port registers' output stage on its code lines, least-squares fit | 41.8 to 42.6 ps | 54.8 to 55.7 ps | 35.0 to 36.1 ps |
| bit delays (1, 2, 4, 8 units) | the same fit | 2.48, 5.13, 10.25, 21.14 ps | 3.36, 6.73, 13.38, 27.88 ps | 2.15, 4.38, 8.77, 17.87 ps |
| sampler bandwidth | extracted switch and clock buffer tracking into the DAC, one 20 mV step | 315.4 MHz | 213.2 MHz | 388.9 MHz |
| settle_tau_s | DAC and preamplifier after a 64 LSB move, driven at t_logic and t_edge, from the settling deck's input-referred error (the dac_settling row's figure) | 0.464 ns | 0.488 ns | 0.430 ns |
| t_sd and settling window | strobe delay of the extracted clock buffer | 0.892, 3.067 ns | 1.469, 2.794 ns | 0.673, 3.098 ns |
| decision window | the comparator_decision_budget row | 1.0 ns | 1.0 ns | 1.0 ns |
| decision time at 1 mV, regeneration tau | comparator decisions at comp into 50 fF at 1 mV and 10 uV, worse edge | 0.495 ns, 22.4 ps | 0.684 ns, 127.1 ps | 0.409 ns, 11.7 ps |
| comparator noise | .noise of the preamplifier over its gain, an estimate that leaves out the latch | 0.308 mV | 0.250 mV | 0.365 mV |
| kT/C noise | array capacitance from an AC run and the corner's temperature | 0.052 mV | 0.042 mV | 0.062 mV |

The figures come from the calibration testbench of the clean-clone CI run of 31a6701 (delay line, switch and clock buffer extracted, DAC and comparator schematic), which runs its decks one after another. Its sweep is the delay-line testbench's own deck at reltol 1e-4 and trtol 2, because the fit averages the scatter that this looser tolerance leaves (design notes). In that run the model's delay curve agrees with the transistors' within 0.35 to 0.90 ps at every corner, and the residual skew is 1.2 to 2.5 ps from either sign with an SNDR of 45.0 to 45.1 dB (model).

A tone locked at exactly 15.1 MHz gives each channel only 160 phases. `make cal F=15.1e6 PHASES=16` runs it from +80 ps over 16 start phases within one 2.25 degree step on the tt parameters, and gave a worst residual of 22.9 ps with an SNDR of at least 44.80 dB on the parameters of the clean-clone CI run of 31a6701 (model, `make datasheet`, 2026-12-22), against 22.2 ps on those of 1d5f3ce. The same sweep on the coherent bin gave at most 1.33 ps. The locked tone is shown, not held to a row.

## Controller flow

flow/run.sh takes the controller (rtl/ without the d_cosim wrapper) through OpenROAD-flow-scripts on sky130_fd_sc_hd and times the routed design with OpenSTA at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners, one at a time, with a 5% derate. flow/constraint.sdc holds the interface that the converter relies on. Comparator decisions arrive T/2 + t_sd + 1.0 ns after the rising clock edge, with the 1.0 ns read from the comparator_decision_budget row and t_sd the comparator testbench's strobe delay on the extracted clock buffer (1.470 ns slow, 0.674 ns fast). comp is driven by an inv_2, like the comparator's own output inverter, and the input delay is taken at that cell's input because the budget already holds the inverter's delay into 50 fF. Every output must reach its port within t_logic of the edge at the clk port, taken from the locked corners (1.6 ns from ss_cold for the slow Liberty, 0.5 ns from ff_cold for the fast one), into the route estimate of the testbenches' port model (10 fF, benches/controller_port.spice). The lower bound on the outputs is the clock edge itself, because strobe enable passes a latch that is transparent only between strobes, and t_sd exceeds t_logic at tt and at the fast corners.

A balanced clock tree over the controller's registers takes 0.9 to 1.0 ns at the slow corner, which alone leaves no room in t_logic, so the 71 registers that drive outputs sit beside their pins on four clock buffers fed straight from clk, at twice the kit's smallest drive or more (the flow's timing repair takes some to four times) (flow/pre_cts.tcl and flow/post_cts.tcl). Synthesis maps with the slow Liberty and leaves out the kit's wide ORs, majority gates and cells of strength 0, which are slow there. Each comparator decision passes one gate before its register, and the eighth goes to an internal register before dout. The skew estimator registers both differences of each word, adds one operand a cycle into sums split at the step's width, and decides its code step a cycle before the code and the delay lines load it. The attempts that led here, and the slack of each, are in the design notes.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block: bootstrap_switch, cdac, comparator, delay_line, clock_buffer, and the levels above them, channel, converter and clock_core |
| layout/ | Magic Tcl scripts of the drawn leaves and the clock core, and the drawing script that `make layout` runs |
| rtl/ | The controller in SystemVerilog and its d_cosim wrapper |
| model/ | The real-number model of both channels around the controller, and the `make cal` script |
| flow/ | The controller's OpenROAD flow script, its settings and constraints |
| benches/ | ngspice testbenches, one a figure group, the model of the controller's output port that the delay-line testbench drives its code lines with, the configurations that `make corners` and `make crossed` run, and the logic testbench in benches/logic |
| scripts/ | Measurement scripts (delay steps and fit, sampler bandwidth, staircase check, SNDR and skew of a record), the calibration testbench, the reader of the interface budgets that the flow takes, the logic testbench command, the reset test and the datasheet writer |
| tests/ | pytest tests of the scripts, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the copies of the locked limits, and the open items |
| doc/ | The datasheet with its plots, the design review table, the design notes, the crossed-corner results and the picture of the drawn core |

## Controller interface

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 160 MHz |
| rst_n | in | 1 | synchronous reset, active low |
| cal_en | in | 1 | 1 lets the LMS loop move channel 1's code, 0 freezes it |
| comp_ch1, comp_ch2 | in | 1 each | comparator decisions, 1 when vinp exceeds vinn |
| track_ch1, track_ch2 | out | 1 each | track request, cycles 9 and 0 of the channel's frame |
| strobe_en_ch1, strobe_en_ch2 | out | 1 each | enables the strobes of cycles 2 to 9 |
| up_chN, dn_chN | out | 7 each | positive-array DAC moves; the negative array takes them swapped |
| therm_chN, bin_chN | out | 7, 4 | delay codes; channel 2 is held at 64 |
| dout, dout_ch, dout_valid | out | 8, 1, 1 | output word in offset binary, its channel (0 for channel 1), and a one-cycle valid in the channel's cycle 1 |
| lms_code | out | 7 | channel 1's delay code, as loaded into the delay lines |

The eighth decision is registered at the start of the channel's cycle 0 and the word is presented on dout in cycle 1, so no decision reaches a port register in the cycle in which it arrives. The skew estimator reads the registered word, sums |e1| - |e2| over 4096 complete pairs an iteration in a 21-bit signed register, and steps channel 1's code down when the sum is positive and up when it is negative. It also sums |e1| + |e2| and holds the code when that sum is below 65536 (a mean distance of 8 LSB), so that the code does not wander while no signal is present. The step is decided in channel 1's cycle 8, and the code, the delay lines and lms_code all change at the start of cycle 9.

The controller runs from the converter's own vdd, so its outputs speed up with the supply as the strobe delay does. With the controller at 1.62 V and the converter at 1.98 V, the comparator fails the 1 mV decision after a 64 LSB move on slow transistors at -40 C.

Every comparator decision must reach comp within 1.0 ns of its strobe, the decision budget held by the project row comparator_decision_budget. flow/run.sh reads it from signoff/invar_twin.toml for the constraints, the calibration testbench for the model's decision window, and a pytest test checks that the converter testbench captures each decision at the same time.

## Run times

The table gives the CPU time of each testbench within the clean-clone CI run of 31a6701 (2026-12-22), where eight or nine runs shared the machine's 8 cores. Each ngspice run's CPU time was read from /proc every 2 s during that run, so a figure may be up to 2 s short a run. The logic and flow testbenches run no ngspice. The logic testbench took 19 s of wall time in that run, on one core, and the flow 315 s of wall time on its two cores and 5.4 CPU-minutes, the sum of the CPU times that its OpenROAD-flow-scripts logs give.

| Testbench | CPU time at tt | At every corner | Note |
|---|---|---|---|
| comparator | 0.6 min | 2.8 min | two trim runs, cut at the strobe after the move, and the decision run, each with the real DAC and switch |
| offset | 3.1 min | tt only | 30 fixed-seed samples |
| sampler | 0.2 min | 1.0 min | 20 ps largest step |
| delay_line | 3.3 min | 16.8 min | all 128 codes through the port registers' output stage, reltol 3e-5, 1 ns largest step |
| settling | 0.3 min | 1.4 min | the calibration testbench's settling deck |
| calibration | 2.4 min | 12.7 min | sweep at reltol 1e-4 and trtol 2, decision, noise and settling decks one after another; its two model runs (about 5 s at tt) are not in the figure |
| converter | 5.3 min | 25.8 min | both channels and the controller over 397.5 ns, five samples a channel |
| clock_skew | 4.7 min | tt only | 10 fixed-seed samples, each channel sampling in its own short frame |
| core_sampler (clock core) | 2.1 min | 9.4 min | both channels through the whole extracted core |
| logic | under 0.5 min | once | logic testbench and the reset test |
| flow | 5.4 min, 315 s of wall time | once | the controller's OpenROAD flow and its timing at two corners |

The planted faults rerun their rows at every corner: long_latch_tail the comparator testbench (3.1 min), small_bootstrap_cap the sampler testbench (1.2 min), msb_driver_unit_size the settling testbench (1.4 min), dout_valid_out_of_reset the logic testbench, and the clock core's fault its LVS.

The whole CI run on a clean clone of 31a6701 (build, tests, and `signoff run` on both configurations at all five corners, with the planted faults) took 841 s of wall time on 8 cores and 94.0 CPU-minutes in all, measured with `/usr/bin/time` around `.ci/run` with an empty HOME on 2026-12-22, against 30 minutes and 200 CPU-minutes. The ngspice runs took 83.4 of those CPU-minutes, the flow 5.4, and the builds, tests, logic testbench and sign-off's own layout checks the rest. The converter configuration spent 702 s on its specification rows and 115 s on its planted faults, while the clock core's configuration ran on one core beside it (662 s on its row, 120 s on DRC).

The machine's own speed moves from day to day. The delay sweep's deck as it stood before this run's change, run alone at tt as a yardstick, took 96 CPU-seconds on 2026-12-22 against 172.5 to 238.5 s at different hours of 2026-12-21, when clean-clone runs took 174.3 to 217.3 CPU-minutes. Scaled by the yardstick, the run of 31a6701 would take about 170 CPU-minutes at the usual speed of 2026-12-21 and about 235 at its slowest, which would miss the budget, and about 85 to 118 minutes of wall time on a 2-core machine, which was not run. The code lines driven through the port registers' output stage and the sweep's tighter tolerance about double the delay-line testbench's CPU time (188 against 96 CPU-seconds at tt, each deck run alone), about 8 of the run's 94 CPU-minutes, and the calibration testbench's sweep with the new drive adds about 2 more (design notes).
