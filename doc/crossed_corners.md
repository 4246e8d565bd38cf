# Crossed corners

The locked corners move process, supply and temperature together, so a block that fails only with a skewed process, a low supply on fast devices or an RC corner against its process is not seen in CI. The crossed corners below cover those cases. They are run by hand, outside CI, and their results are recorded here.

## Corners

The configuration benches/crossed_corners.toml includes signoff/invar_twin.toml whole, so it has the same library, testbenches and rows, and it adds five corners. It lives outside signoff/ because CI runs every configuration there. Each corner takes vrefp, vrefn and vcm as every locked corner does, and t_logic and t_edge from the nearest locked corner by process and supply.

| Corner | Process | vdd | Temperature | Resistors and capacitors | t_logic and t_edge from |
|---|---|---|---|---|---|
| sf_cold | sf | 1.62 V | -40 C | typical | ss_cold |
| fs_cold | fs | 1.62 V | -40 C | typical | ss_cold |
| ff_hot_lowv | ff | 1.62 V | 85 C | low | ff_hot |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low | ss_cold |
| ff_cold_highrc | ff | 1.98 V | -40 C | high | ff_cold |

For ff_hot_lowv the process and the supply point to different locked corners. It takes ff_hot's faster logic and sharper edges, and keeps the locked ff corners' low resistors and capacitors, so it differs from ff_hot in supply alone.

## Running them

Run `make crossed` from the project's root. It runs each testbench in CROSSED_BENCHES once at each crossed corner with `signoff sim`, two runs at a time (`make crossed CROSSED_JOBS=1` runs one at a time), and leaves the runs and a table for each testbench in build/crossed/BENCH/spec. The target runs every testbench and then exits non-zero if any row was missed.

## Results

The comparator and sampler figures come from one `signoff sim benches/crossed_corners.toml` run of each testbench at the five crossed corners on 2026-12-20 (crossed-3), with the bootstrapped switch and the clock buffer simulated from their extracted layouts and the comparator and DAC from their schematics. The delay-line figures come from `signoff sim benches/crossed_corners.toml delay_line` runs on the extracted delay line with the unit capacitor at 0.42 by 0.15 um, one corner a run (dlsb_sf_cold, dlsb_fs_cold, dlsb_ff_hot_lowv, dlsb_ss_cold_lowrc and dlsb_ff_cold_highrc).

| Corner | Testbench | Figures | Rows |
|---|---|---|---|
| sf_cold | comparator | decision_ns 0.473 | comparator_decision met |
| sf_cold | sampler | bandwidth_mhz 262.1, stress_excess_mv 48.6 | sampler_bandwidth met, bootstrap_stress missed |
| sf_cold | delay_line | min_step_ps 3.63, max_step_ps 4.546, range_ps 516.8 | all three met |
| fs_cold | comparator | decision_ns 0.449 | comparator_decision met |
| fs_cold | sampler | bandwidth_mhz 251.3, stress_excess_mv 48.0 | sampler_bandwidth met, bootstrap_stress missed |
| fs_cold | delay_line | min_step_ps 1.932, max_step_ps 2.678, range_ps 288.4 | all three met |
| ff_hot_lowv | comparator | decision_ns 0.390 | comparator_decision met |
| ff_hot_lowv | sampler | bandwidth_mhz 277.6, stress_excess_mv 39.2 | sampler_bandwidth met, bootstrap_stress missed |
| ff_hot_lowv | delay_line | min_step_ps 2.387, max_step_ps 3.029, range_ps 335.5 | all three met |
| ss_cold_lowrc | comparator | decision_ns 0.500 | comparator_decision met |
| ss_cold_lowrc | sampler | bandwidth_mhz 242.0, stress_excess_mv 55.6 | sampler_bandwidth met, bootstrap_stress missed |
| ss_cold_lowrc | delay_line | min_step_ps 2.84, max_step_ps 3.796, range_ps 424.9 | all three met |
| ff_cold_highrc | comparator | decision_ns 0.261 | comparator_decision met |
| ff_cold_highrc | sampler | bandwidth_mhz 321.7, stress_excess_mv 43.0 | sampler_bandwidth met, bootstrap_stress missed |
| ff_cold_highrc | delay_line | min_step_ps 1.846, max_step_ps 2.387, range_ps 274.9 | all three met |

No block misses a row of the specification at a crossed corner. At sf_cold, where slow NMOS and fast PMOS meet a low supply and cold, the delay line has its largest steps of any corner. With the earlier 0.3 um unit capacitor the largest step there was 5.01 ps against the specification's 5 ps, with a range of 583.9 ps (crossed-dl2). That was the one miss of the first crossed run, and the shorter capacitor mends it (4.546 ps), while the smallest range at any corner, 274.9 ps at ff_cold, stays above the 200 ps limit. The RC corners give exactly the figures of ss_cold and ff_cold for the delay line, because the extracted line contains no resistor or capacitor device of the kit.

The bootstrap_stress row, a project row, is missed here as it is at every locked corner, by 39 to 56 mV. The worst is ss_cold_lowrc. Its terms were not broken down, but at the locked ss_cold corner the worst term is the bottom plate dipping below ground while the switch gate takes its first charge. The design notes and the open items give the cause and the three attempts.
