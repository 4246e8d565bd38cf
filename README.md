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

RESULTS_TABLE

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

RUN_SECTION
