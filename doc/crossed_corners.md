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

The figures below come from one run of each testbench at the five crossed corners on 2026-12-22, made with `signoff sim benches/crossed_corners.toml BENCH --corner ...` as `make crossed` makes them, three or two runs at a time (runs in build/crossed/BENCH). The delay line, the bootstrapped switch and the clock buffer were simulated from their extracted layouts and the comparator and DAC from their schematics. The delay line's code lines come from the port registers' output stage into the route estimate, and its sweep runs at reltol 3e-5 (design notes, "Code lines driven harder than the controller drives them").

| Corner | Testbench | Figures | Rows |
|---|---|---|---|
| sf_cold | comparator | decision_ns 0.645, t_sd 1.307 ns | both decision rows met |
| sf_cold | sampler | bandwidth_mhz 259.0, stress_excess_mv 28.0 | sampler_bandwidth met, bootstrap_stress missed |
| sf_cold | delay_line | min_step_ps 3.896, max_step_ps 5.249, range_ps 530.8 | delay_max_step missed, the other two met |
| fs_cold | comparator | decision_ns 0.595, t_sd 1.111 ns | both decision rows met |
| fs_cold | sampler | bandwidth_mhz 249.6, stress_excess_mv 35.5 | sampler_bandwidth met, bootstrap_stress missed |
| fs_cold | delay_line | min_step_ps 2.204, max_step_ps 3.073, range_ps 297.1 | all three met |
| ff_hot_lowv | comparator | decision_ns 0.537, t_sd 0.868 ns | both decision rows met |
| ff_hot_lowv | sampler | bandwidth_mhz 281.7, stress_excess_mv 31.4 | sampler_bandwidth met, bootstrap_stress missed |
| ff_hot_lowv | delay_line | min_step_ps 2.533, max_step_ps 3.312, range_ps 343.7 | all three met |
| ss_cold_lowrc | comparator | decision_ns 0.701, t_sd 1.384 ns | both decision rows met |
| ss_cold_lowrc | sampler | bandwidth_mhz 234.4, stress_excess_mv 31.3 | sampler_bandwidth met, bootstrap_stress missed |
| ss_cold_lowrc | delay_line | min_step_ps 3.2, max_step_ps 4.42, range_ps 437.1 | all three met |
| ff_cold_highrc | comparator | decision_ns 0.359, t_sd 0.672 ns | both decision rows met |
| ff_cold_highrc | sampler | bandwidth_mhz 323.4, stress_excess_mv 37.5 | sampler_bandwidth met, bootstrap_stress missed |
| ff_cold_highrc | delay_line | min_step_ps 2.057, max_step_ps 2.496, range_ps 280.0 | all three met |

At sf_cold, where slow NMOS and fast PMOS meet a low supply and cold, the delay line has its largest steps of any corner, and its largest step is 5.249 ps against the specification's 5 ps. sf_cold binds no row, so this stands as a listed miss in the open items. The largest step is the one where segment t0 replaces the fifteen binary units (code 15 to 16), and the steps where b3 turns on come next, because a code line that carries more unit gates rises further above vdd behind the port register while the taps rise. Before the code lines were driven as the controller drives them, the same sweep at reltol 1e-4 gave 4.71 ps there. The smallest range at any corner, 280.0 ps at ff_cold_highrc, stays above the 200 ps limit. The RC corners give exactly the figures of ss_cold and ff_cold for the delay line, because the extracted line contains no resistor or capacitor device of the kit.

The comparator testbench now gives a decision time at sf_cold, with its trim leaving +1.000 mV after the 64 LSB move. The run of 2026-12-21 stopped on its trim check there, with -1.50 mV where +1 mV was meant, before the trim runs were cut at the strobe that they read and before t_logic at the slow corners went from 1.5 to 1.6 ns. Which of the two changes mended it was not run. The testbench still reads the top plates at the strobe's half-supply crossing, where the latch has begun to kick back onto them.

The bootstrap_stress row, a project row, is missed here as it is at every locked corner, by 28 to 38 mV, worst at ff_cold_highrc. The design notes and the open items give the terms that remain and the attempts.
