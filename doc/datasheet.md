# invar-twin datasheet

This file is written by `make datasheet` (scripts/datasheet.py) from the clean-clone CI run of commit 31a6701 (2026-12-22). Do not edit it by hand.

invar-twin is a two-channel time-interleaved 8-bit SAR ADC on SKY130 that converts at 32 MS/s from 1.8 V. Each channel samples with a bootstrapped switch, converts in ten cycles of a 160 MHz clock with a split-capacitor DAC and a preamplified double-tail comparator, and takes its sampling clock through a 7-bit delay line. A background loop compares each channel 1 sample with its channel 2 neighbours and moves channel 1's delay code by sign-LMS until the two channels sample at equal spacing. No reference channel or test signal is needed.

A tone locked exactly at 15.1 MHz repeats every 320 samples, so each channel sees only 160 of its phases and the estimator balances up to about 20 ps from zero. The rows are therefore held on the coherent bin nearest 15.1 MHz, and the locked tone is given below as a figure with no limit.

## Main figures

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Resolution | 8 bit | | |
| Sample rate | 32 MS/s | two channels of 16 MS/s | |
| Supply | 1.8 V | 1.62 to 1.98 V, -40 to 85 C | |
| Power | 0.863 mW | tt, analog blocks, clock paths and references | transistors, converter testbench |
| SNDR after calibration | 45.00 dB | worst corner (ff_hot), 15.1055 MHz at -1 dBFS | model with the controller RTL, calibration testbench |
| Residual skew from +80 ps | 2.26 ps | worst corner (ss_cold), mean over iterations 85 to 100 | model with the controller RTL |
| Residual skew from -80 ps | 2.47 ps | worst corner (ss_cold) | model with the controller RTL |
| Residual skew, tone locked at 15.1 MHz | 22.9 ps | worst of 16 start phases within one 2.25 degree step, from +80 ps, tt (SNDR at least 44.80 dB) | model with the controller RTL, `make cal F=15.1e6 PHASES=16` on the tt parameters of the run |
| Walden figure of merit | 185.6 fJ a conversion step | P / (2^ENOB fs), worst-corner SNDR, tt power | model SNDR, transistor power |

## Results against the specification

Every row of the specification and of the project's own rows, worst over the corners at which it holds. The source column gives what each testbench simulates. The status is the sign-off's verdict, whose wording ("on the schematic") does not tell the model or the extracted leaves apart.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| decision time for a 1 mV input, either sign, from the strobe edge (schematic) | at most 1.5 | 0.73017 | ns | ss_hot | schematic comparator and DAC, extracted bootstrapped switch and clock buffer | met on the schematic |
| input-referred offset, standard deviation over fixed-seed mismatch samples (schematic) | at most 3 | 2.2725 | mV | tt, sigma of 30 samples | schematic comparator with mismatch, extracted clock buffer | met on the schematic |
| smallest delay step over codes 0 to 127 (extracted) | at least 0 | 2.057 | ps | ff_cold | extracted delay line, code lines from the port registers' output stage (kit buf_2) | met on the schematic |
| largest delay step over codes 0 to 127 (extracted) | at most 5 | 4.42 | ps | ss_cold | extracted delay line, code lines from the port registers' output stage (kit buf_2) | met on the schematic |
| delay at code 127 less delay at code 0 (extracted) | at least 200 | 280.03 | ps | ff_cold | extracted delay line, code lines from the port registers' output stage (kit buf_2) | met on the schematic |
| tracking bandwidth into the DAC, worst over input level (extracted) | at least 160 | 179.63 | MHz | ss_hot | extracted bootstrapped switch and clock buffer, schematic DAC and comparator | met on the schematic |
| mean residual skew over iterations 85 to 100, from +80 ps (model with RTL) | at most 8 | 2.2643 | ps | ss_cold | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic |
| mean residual skew over iterations 85 to 100, from -80 ps (model with RTL) | at most 8 | 2.4668 | ps | ss_cold | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic |
| SNDR at -1 dBFS on the coherent bin nearest 15.1 MHz (15.1055 MHz) after calibration, channel offset difference 1.41 times 3 mV (model) | at least 43 | 45.001 | dB | ff_hot | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic |
| largest difference between the model's delay curve and the transistors' over all 128 codes | at most 3 | 0.8968 | ps | ss_hot | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic |
| analog blocks, clock paths and references, averaged over whole conversions (transistors) | at most 1.5 | 0.86299 | mW | tt | transistors: extracted delay line, bootstrapped switch and clock buffer, schematic DAC and comparator | met on the schematic |
| largest code error over the DC staircase after a least-squares gain and offset fit per channel (transistors) | at most 1.25 | 0.2336 | LSB | tt | transistors: extracted delay line, bootstrapped switch and clock buffer, schematic DAC and comparator | met on the schematic |
| largest code error against the ideal code over the DC staircase, both channels, at every corner (transistors) | at most 4 | 2 | LSB | tt | transistors: extracted delay line, bootstrapped switch and clock buffer, schematic DAC and comparator | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | controller RTL in the model (Verilator) and in Icarus | met |
| checks made by the self-checking bench | at least 1000 | 1.0884e+08 |  | tt | controller RTL in the model (Verilator) and in Icarus | met |
| outputs still unknown after reset | at most 0 | 0 |  | tt | controller RTL in the model (Verilator) and in Icarus | met |
| detailed-route and antenna violations of the routed controller | at most 0 | 0 |  | tt | routed controller, OpenSTA on the kit's Liberty | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 0.046 | ns | tt | routed controller, OpenSTA on the kit's Liberty | met |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.199 | ns | tt | routed controller, OpenSTA on the kit's Liberty | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 0.017 | ns | tt | routed controller, OpenSTA on the kit's Liberty | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.095 | ns | tt | routed controller, OpenSTA on the kit's Liberty | met |
| sndr_stretch | at least 46 | 45.001 | dB | ff_hot | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | missed on the schematic (stretch) |
| residual_skew_late_stretch | at most 4 | 2.2643 | ps | ss_cold | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic (stretch) |
| residual_skew_early_stretch | at most 4 | 2.4668 | ps | ss_cold | model with the controller RTL, on block runs of the extracted delay line, bootstrapped switch and clock buffer and the schematic DAC and comparator | met on the schematic (stretch) |
| decision time for a 1 mV input of either sign after a 64 LSB move, from the strobe to comp (outp) into the controller's 50 fF pin load, worse of the rising and falling edge, at every corner (schematic comparator, extracted clock buffer and switch) | at most 1 | 0.73017 | ns | ss_hot | schematic comparator and DAC, extracted bootstrapped switch and clock buffer | met on the schematic |
| input-referred error of the DAC and preamplifier at the first strobe after a 64 LSB (0.4 V) move, against a copy that moved long before, at every corner (schematic DAC and comparator, extracted switch and clock buffer) | at most 1.5 | 1.4376 | mV | ss_hot | schematic DAC and comparator, extracted bootstrapped switch and clock buffer | met on the schematic |
| largest code error over the DC staircase after a gain and offset fit per channel, at every corner (transistors) | at most 1.25 | 0.3656 | LSB | ss_cold | transistors: extracted delay line, bootstrapped switch and clock buffer, schematic DAC and comparator | met on the schematic |
| three sigma of channel 1's sampling instant less channel 2's over mismatch samples (schematic) | at most 80 | 24.678 | ps | tt, 3sigma of 10 samples | extracted delay line, bootstrapped switch and clock buffer with mismatch | met |
| largest gate-to-source, gate-to-drain or drain-to-source voltage of any MOS of the switch and its bootstrap above vdd, over the run (extracted switch and clock buffer) | at most 0 | 37.428 | mV | ff_cold | extracted bootstrapped switch and clock buffer, schematic DAC and comparator | missed on the schematic |

## Figures at each corner

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bootstrap_stress | 35.46 | 31.28 | 31.38 | 37.43 | 37.33 |
| comparator_decision | 0.4972 | 0.7213 | 0.7302 | 0.3533 | 0.4064 |
| comparator_decision_budget | 0.4972 | 0.7213 | 0.7302 | 0.3533 | 0.4064 |
| dac_settling | 0.5356 | 1.302 | 1.438 | 0.2192 | 0.297 |
| delay_max_step | 3.254 | 4.42 | 3.935 | 2.496 | 2.469 |
| delay_monotonic | 2.462 | 3.2 | 2.87 | 2.057 | 2.095 |
| delay_range | 335.7 | 437.1 | 394.3 | 280 | 285.3 |
| flow_hold_fast | 0.095 |  |  |  |  |
| flow_hold_slow | 0.199 |  |  |  |  |
| flow_route | 0 |  |  |  |  |
| flow_setup_fast | 0.017 |  |  |  |  |
| flow_setup_slow | 0.046 |  |  |  |  |
| function_corners | 2 | 2 | 2 | 2 | 2 |
| function_linearity_corners | 0.2336 | 0.3656 | 0.3656 | 0.2336 | 0.2336 |
| function_typical | 0.2336 |  |  |  |  |
| logic_bench | 0 |  |  |  |  |
| logic_bench_checks | 1.088e+08 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| model_delay_agreement | 0.5106 | 0.5978 | 0.8968 | 0.346 | 0.519 |
| power | 0.863 |  |  |  |  |
| residual_skew_early | 1.821 | 2.467 | 1.532 | 1.595 | 1.391 |
| residual_skew_early_stretch | 1.821 | 2.467 | 1.532 | 1.595 | 1.391 |
| residual_skew_late | 1.421 | 2.264 | 1.938 | 1.222 | 1.54 |
| residual_skew_late_stretch | 1.421 | 2.264 | 1.938 | 1.222 | 1.54 |
| sampler_bandwidth | 295.8 | 193.3 | 179.6 | 460.5 | 366.1 |
| sndr | 45.05 | 45.09 | 45.06 | 45.07 | 45 |
| sndr_stretch | 45.05 | 45.09 | 45.06 | 45.07 | 45 |

## Curves

![Delay against code](delay_curves.png)

Delay of the extracted delay line against its code at every corner, relative to code 0 (delay_line testbench, the clean-clone CI run of commit 31a6701 (2026-12-22)).

![Skew trajectory](calibration_trajectory.png)

Channel 1's skew against iteration from +80 ps and -80 ps at tt (model with the controller RTL and the tt block parameters, calibration testbench, the clean-clone CI run of commit 31a6701 (2026-12-22)).

![Output spectrum](spectrum.png)

Spectrum of 8192 output samples after iteration 100 from +80 ps at tt (model, calibration testbench, the clean-clone CI run of commit 31a6701 (2026-12-22)).

![Staircase](staircase.png)

Code error of both channels over the DC staircase at tt (transistors with the extracted clock core leaves, converter testbench, the clean-clone CI run of commit 31a6701 (2026-12-22)).

![Drawn clock core](clock_core.png)

The drawn clock core (layout, `make layout`).
