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

The figures below come from one run of `.ci/run` on a clean clone (signoff 1.6c, 2026-12-20). Every block was simulated from its schematic with estimated wire loads, since no block is drawn yet. "Where" gives the corner of the worst figure. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| comparator_decision | at most 1.5 ns | 0.5388 ns | ss_cold, schematic | met |
| comparator_offset_sigma | at most 3 mV | 2.378 mV | tt, sigma of 30 samples, schematic | met |
| delay_monotonic | at least 0 ps | 1.742 ps | ff_cold, schematic | met |
| delay_max_step | at most 5 ps | 3.27 ps | ss_cold, schematic | met |
| delay_range | at least 200 ps | 240 ps | ff_cold, schematic | met |
| sampler_bandwidth | at least 160 MHz | 196.5 MHz | ss_cold, schematic | met |
| residual_skew_late | at most 8 ps | not run | | open, part not built |
| residual_skew_early | at most 8 ps | not run | | open, part not built |
| sndr | at least 43 dB | not run | | open, part not built |
| model_delay_agreement | at most 3 ps | not run | | open, part not built |
| power | at most 1.5 mW | 0.3902 mW | tt, schematic | met |
| function_typical | at most 1.25 LSB | 0.4802 LSB | tt, schematic | met |
| function_corners | at most 4 LSB | 3 LSB | tt, schematic | met |
| logic_bench | at most 0 | not run | | open, part not built |
| logic_bench_checks | at least 1000 | not run | | open, part not built |
| logic_reset | at most 0 | not run | | open, part not built |
| flow_route | at most 0 | not run | | open, part not built |
| flow_setup_slow | at least 0 ns | not run | | open, part not built |
| flow_hold_slow | at least 0 ns | not run | | open, part not built |
| flow_setup_fast | at least 0 ns | not run | | open, part not built |
| flow_hold_fast | at least 0 ns | not run | | open, part not built |
| sndr_stretch | at least 46 dB (stretch) | not run | | open, part not built |
| residual_skew_late_stretch | at most 4 ps (stretch) | not run | | open, part not built |
| residual_skew_early_stretch | at most 4 ps (stretch) | not run | | open, part not built |
| function_linearity_corners | at most 1.25 LSB | 1.696 LSB | ss_cold, schematic | missed, open |
| clock_skew_mismatch | at most 80 ps | 32.85 ps | tt, 3sigma of 10 samples, schematic | met |

That run ended in SIGNOFF FAIL on its planted-fault check alone. With the bootstrap capacitor a tenth of its size, the sampler script stopped at ss_cold instead of reporting a bandwidth, and signoff counts no error as a catch. The script was changed after that run (see doc/design_notes.md). The sampler testbench was then run at all five corners on a copy with the fault planted, whose runs the changed script reads as 0.13 to 13 MHz (each a miss), and on the project, which meets the row at 196 to 584 MHz. That check was made bench by bench, not in a whole CI run.

The converter gives 8 strobes a conversion on both channels at every corner. Its sampling edge comes 0.59 ns (ff_cold) to 1.24 ns (ss_cold) after clk at code 64. The gain error is 2.0% to 3.1% a channel, largest at ff_cold, where the top-plate parasitic is largest against the cap-low array. The sampler testbench prints the largest gate and drain stress over the bootstrap devices. It is a transient of about 40 ps at the start of track, 1.85 V at tt (vdd 1.8 V) and 2.01 V at ff_cold and ff_hot (vdd 1.98 V), so it exceeds vdd at those three corners and is open. It stays within vdd at the ss corners (1.68 V). These figures are all from the CI run above.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every figure against the specification's locked limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is in the open-items list, signoff/pending, which CI prints at the end of each run. That list holds every row not met yet with its best figure, and every part of the specification not built yet.

## Using it

You need ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`.

| Command | What it does |
|---|---|
| `make all` | Builds the controller into build/rtl/invar_twin_cosim.so for d_cosim |
| `make typical` | Runs the whole converter on transistors at tt and prints both channels' codes against the ideal |
| `make test` | Runs the pytest tests of the measurement scripts (the test command of CI) |
| `make signoff` | Runs `signoff run signoff/invar_twin.toml` over every testbench at every corner |
| `make corners`, `make layout`, `make cal`, `make datasheet` | Not built yet, so they stop with a message |

CI runs `.ci/run`, which installs what it needs, builds, runs `make test` and then `signoff run signoff/invar_twin.toml` whole, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block: bootstrap_switch, cdac, comparator, delay_line, clock_buffer, and the levels above them, channel and converter |
| rtl/ | The controller in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | Measurement scripts run after a testbench (delay steps, sampler bandwidth, staircase check) |
| tests/ | pytest tests of the scripts, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the open items |
| doc/ | The design review table and the design notes |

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
| dout, dout_ch, dout_valid | out | 8, 1, 1 | output word in offset binary, its channel (0 for channel 1), and a one-cycle valid |
| lms_code | out | 7 | channel 1's delay code |

The skew estimator sums |e1| - |e2| over 4096 complete pairs an iteration in a 21-bit signed register, and steps channel 1's code down when the sum is positive and up when it is negative. It also sums |e1| + |e2| and holds the code when that sum is below 65536 (a mean distance of 8 LSB), so that the code does not wander while no signal is present.

## Run times

Each testbench was timed when it first ran at tt on this 8-core machine, as one ngspice run a core (`signoff sim`, schematic). CI's wall time is that of `.ci/run` on a clean clone.

| Testbench | Time at tt | Note |
|---|---|---|
| comparator | about 4 s | |
| offset | about 5 s a sample | 30 fixed-seed samples |
| sampler | 69 s | |
| clock_skew | 2 to 3 min a sample | 10 fixed-seed samples |
| delay_line | about 20 min | reltol 1e-4 resolves 0.1 ps steps over 128 codes |
| converter | 40 to 46 min | about 1,050 transistors and the controller over 1.2 us, with all five corners running at once |

The converter testbench is over the plan's 8 minutes a corner. It is kept whole rather than split by level range because the function rows fit gain and offset over every level of a channel in one run.

The whole CI run (build, tests and `signoff run` at all five corners, with the planted fault) took 3,984 s on 8 cores, above the 30 minutes aimed at. The five converter corners and five delay-line corners fill the eight cores first, so the ff converter corners start after about 20 minutes.
