# invar-twin datasheet

This file is written by `make datasheet` (scripts/datasheet.py) from `signoff run` of commit 9187531, 2026-12-21. Do not edit it by hand.

invar-twin is a two-channel time-interleaved 8-bit SAR ADC on SKY130 that converts at 32 MS/s from 1.8 V. Each channel samples with a bootstrapped switch, converts in ten cycles of a 160 MHz clock with a split-capacitor DAC and a preamplified double-tail comparator, and takes its sampling clock through a 7-bit delay line. A background loop compares each channel 1 sample with its channel 2 neighbours and moves channel 1's delay code by sign-LMS until the two channels sample at equal spacing. No reference channel or test signal is needed.

A tone locked exactly at 15.1 MHz repeats every 320 samples, so each channel sees only 160 of its phases and the estimator balances up to about 20 ps from zero. The rows are therefore held on the coherent bin nearest 15.1 MHz, and the locked tone is given below as a figure with no limit.

## Main figures

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Resolution | 8 bit | | |
| Sample rate | 32 MS/s | two channels of 16 MS/s | |
| Supply | 1.8 V | 1.62 to 1.98 V, -40 to 85 C | |
| Power | 0.541 mW | tt, analog blocks, clock paths and references | transistors, converter testbench |
| SNDR after calibration | 45.01 dB | worst corner (ff_hot), 15.1055 MHz at -1 dBFS | model with the controller RTL, calibration testbench |
| Residual skew from +80 ps | 1.88 ps | worst corner (ss_hot), mean over iterations 85 to 100 | model with the controller RTL |
| Residual skew from -80 ps | 1.98 ps | worst corner (ss_cold) | model with the controller RTL |
| Residual skew, tone locked at 15.1 MHz | 19.6 ps | worst of 16 start phases within one 2.25 degree step, from +80 ps, tt (SNDR at least 44.79 dB) | model with the controller RTL, `make cal F=15.1e6 PHASES=16` on the tt parameters of the run |
| Walden figure of merit | 116.2 fJ a conversion step | P / (2^ENOB fs), worst-corner SNDR, tt power | model SNDR, transistor power |

## Results against the specification

Every row of the specification and of the project's own rows, worst over the corners at which it holds. The status says whether the figure came from the schematic or from an extracted layout, as the run judged it.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| decision time for a 1 mV input, either sign, from the strobe edge (schematic) | at most 1.5 | 0.5371 | ns | ss_hot | met on the schematic |
| input-referred offset, standard deviation over fixed-seed mismatch samples (schematic) | at most 3 | 1.994 | mV | tt, sigma of 30 samples | met on the schematic |
| smallest delay step over codes 0 to 127 (extracted) | at least 0 | 1.869 | ps | ff_cold | met |
| largest delay step over codes 0 to 127 (extracted) | at most 5 | 3.947 | ps | ss_cold | met |
| delay at code 127 less delay at code 0 (extracted) | at least 200 | 275.23 | ps | ff_cold | met |
| tracking bandwidth into the DAC, worst over input level (extracted) | at least 160 | 177.64 | MHz | ss_hot | met on the schematic |
| mean residual skew over iterations 85 to 100, from +80 ps (model with RTL) | at most 8 | 1.8833 | ps | ss_hot | met on the schematic |
| mean residual skew over iterations 85 to 100, from -80 ps (model with RTL) | at most 8 | 1.9787 | ps | ss_cold | met on the schematic |
| SNDR at -1 dBFS on the coherent bin nearest 15.1 MHz (15.1055 MHz) after calibration, channel offset difference 1.41 times 3 mV (model) | at least 43 | 45.015 | dB | ff_hot | met on the schematic |
| largest difference between the model's delay curve and the transistors' over all 128 codes | at most 3 | 0.8801 | ps | ss_hot | met on the schematic |
| analog blocks, clock paths and references, averaged over whole conversions (transistors) | at most 1.5 | 0.5412 | mW | tt | met on the schematic |
| largest code error over the DC staircase after a least-squares gain and offset fit per channel (transistors) | at most 1.25 | 0.4255 | LSB | tt | met on the schematic |
| largest code error against the ideal code over the DC staircase, both channels, at every corner (transistors) | at most 4 | 4 | LSB | ff_cold | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | met |
| checks made by the self-checking bench | at least 1000 | 1.0884e+08 |  | tt | met |
| outputs still unknown after reset | at most 0 | 0 |  | tt | met |
| detailed-route and antenna violations of the routed controller | at most 0 | 0 |  | tt | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | -0.583 | ns | tt | missed |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.252 | ns | tt | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 0.029 | ns | tt | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.102 | ns | tt | met |
| sndr_stretch | at least 46 | 45.015 | dB | ff_hot | missed on the schematic (stretch) |
| residual_skew_late_stretch | at most 4 | 1.8833 | ps | ss_hot | met on the schematic (stretch) |
| residual_skew_early_stretch | at most 4 | 1.9787 | ps | ss_cold | met on the schematic (stretch) |
| largest code error over the DC staircase after a gain and offset fit per channel, at every corner (transistors) | at most 1.25 | 0.7016 | LSB | ss_cold | met on the schematic |
| three sigma of channel 1's sampling instant less channel 2's over mismatch samples (schematic) | at most 80 | 31.564 | ps | tt, 3sigma of 10 samples | met |
| largest gate-to-channel or drain-to-source voltage of any switch or bootstrap device above vdd, over the run (schematic) | at most 0 | 60.714 | mV | ss_cold | missed on the schematic |

## Figures at each corner

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bootstrap_stress | 44.02 | 60.71 | 42.16 | 43.02 | 38.25 |
| comparator_decision | 0.3615 | 0.5322 | 0.5371 | 0.2506 | 0.2939 |
| delay_max_step | 2.866 | 3.947 | 3.51 | 2.335 | 2.402 |
| delay_monotonic | 2.271 | 2.781 | 2.53 | 1.869 | 1.98 |
| delay_range | 327.8 | 425 | 383.4 | 275.2 | 281.8 |
| flow_hold_fast | 0.102 |  |  |  |  |
| flow_hold_slow | 0.252 |  |  |  |  |
| flow_route | 0 |  |  |  |  |
| flow_setup_fast | 0.029 |  |  |  |  |
| flow_setup_slow | -0.583 |  |  |  |  |
| function_corners | 3 | 2 | 3 | 4 | 4 |
| function_linearity_corners | 0.4255 | 0.7016 | 0.7016 | 0.7015 | 0.7015 |
| function_typical | 0.4255 |  |  |  |  |
| logic_bench | 0 |  |  |  |  |
| logic_bench_checks | 1.088e+08 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| model_delay_agreement | 0.7363 | 0.6651 | 0.8801 | 0.5751 | 0.7473 |
| power | 0.5412 |  |  |  |  |
| residual_skew_early | 1.374 | 1.979 | 1.781 | 1.039 | 1.527 |
| residual_skew_early_stretch | 1.374 | 1.979 | 1.781 | 1.039 | 1.527 |
| residual_skew_late | 1.306 | 1.857 | 1.883 | 1.198 | 1.54 |
| residual_skew_late_stretch | 1.306 | 1.857 | 1.883 | 1.198 | 1.54 |
| sampler_bandwidth | 295.6 | 192 | 177.6 | 457 | 362.9 |
| sndr | 45.1 | 45.1 | 45.14 | 45.1 | 45.01 |
| sndr_stretch | 45.1 | 45.1 | 45.14 | 45.1 | 45.01 |

## Curves

![Delay against code](delay_curves.png)

Delay of the extracted delay line against its code at every corner, relative to code 0 (delay_line testbench, `signoff run` of commit 9187531, 2026-12-21).

![Skew trajectory](calibration_trajectory.png)

Channel 1's skew against iteration from +80 ps and -80 ps at tt (model with the controller RTL and the tt block parameters, calibration testbench, `signoff run` of commit 9187531, 2026-12-21).

![Output spectrum](spectrum.png)

Spectrum of 8192 output samples after iteration 100 from +80 ps at tt (model, calibration testbench, `signoff run` of commit 9187531, 2026-12-21).

![Staircase](staircase.png)

Code error of both channels over the DC staircase at tt (transistors with the extracted clock core leaves, converter testbench, `signoff run` of commit 9187531, 2026-12-21).

![Drawn clock core](clock_core.png)

The drawn clock core (layout, `make layout`).
