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

The comparator and sampler figures come from one `make crossed CROSSED_BENCHES="comparator sampler"` run on 2026-12-21 (runs in build/crossed), after the comparator's output buffer and smaller input pair, the strobe delay set by devices and the bootstrapped switch's repair. The bootstrapped switch and the clock buffer were simulated from their extracted layouts and the comparator and DAC from their schematics. The delay-line figures come from one `make crossed CROSSED_BENCHES=delay_line CROSSED_JOBS=5` run on 2026-12-21 (runs in build/crossed/delay_line), on the extracted delay line with the unit capacitor at 0.42 by 0.15 um and the sweep whose code arrives with the input's rise. The earlier sweep, whose code came 0.35 cycle later, gave 4.546, 2.678, 3.029, 3.796 and 2.387 ps as the largest steps at these five corners (runs dlsb_*, 2026-12-20), within the scatter of two sweeps of the ones below.

| Corner | Testbench | Figures | Rows |
|---|---|---|---|
| sf_cold | comparator | no figure, the trim missed 1 mV | comparator_decision and comparator_decision_budget not measured |
| sf_cold | sampler | bandwidth_mhz 259.0, stress_excess_mv 28.0 | sampler_bandwidth met, bootstrap_stress missed |
| sf_cold | delay_line | min_step_ps 3.39, max_step_ps 4.71, range_ps 517.5 | all three met |
| fs_cold | comparator | decision_ns 0.585, t_sd 1.111 ns | both decision rows met |
| fs_cold | sampler | bandwidth_mhz 249.6, stress_excess_mv 35.5 | sampler_bandwidth met, bootstrap_stress missed |
| fs_cold | delay_line | min_step_ps 1.88, max_step_ps 2.66, range_ps 288.8 | all three met |
| ff_hot_lowv | comparator | decision_ns 0.537, t_sd 0.868 ns | both decision rows met |
| ff_hot_lowv | sampler | bandwidth_mhz 281.7, stress_excess_mv 31.4 | sampler_bandwidth met, bootstrap_stress missed |
| ff_hot_lowv | delay_line | min_step_ps 2.383, max_step_ps 3.004, range_ps 335.8 | all three met |
| ss_cold_lowrc | comparator | decision_ns 0.700, t_sd 1.384 ns | both decision rows met |
| ss_cold_lowrc | sampler | bandwidth_mhz 234.4, stress_excess_mv 31.3 | sampler_bandwidth met, bootstrap_stress missed |
| ss_cold_lowrc | delay_line | min_step_ps 2.815, max_step_ps 3.84, range_ps 424.8 | all three met |
| ff_cold_highrc | comparator | decision_ns 0.359, t_sd 0.672 ns | both decision rows met |
| ff_cold_highrc | sampler | bandwidth_mhz 323.4, stress_excess_mv 37.5 | sampler_bandwidth met, bootstrap_stress missed |
| ff_cold_highrc | delay_line | min_step_ps 1.864, max_step_ps 2.386, range_ps 275.2 | all three met |

At sf_cold, where slow NMOS and fast PMOS meet a low supply and cold, the delay line has its largest steps of any corner. With the earlier 0.3 um unit capacitor the largest step there was 5.01 ps against the specification's 5 ps, with a range of 583.9 ps (crossed-dl2). That was the one miss of the first crossed run, and the shorter capacitor mends it (4.546 ps with the earlier sweep, 4.71 ps with the present one, 0.29 ps inside the limit), while the smallest range at any corner, 275.2 ps at ff_cold, stays above the 200 ps limit. The RC corners give exactly the figures of ss_cold and ff_cold for the delay line, because the extracted line contains no resistor or capacitor device of the kit.

The comparator testbench gave no decision time at sf_cold, which stands here as a listed miss. Its two trimming runs are meant to leave exactly 1 mV at the strobe after the 64 LSB move. There they left -6.07 mV and then +3.48 mV, and the final run had -1.50 mV in the case meant for +1 mV, so outp correctly stayed low and the testbench stopped on its trim check (Error lines in build/crossed/comparator/spec/comparator/sf_cold/run.log). A third pass using the slope of the first two (0.74 mV of level for each mV after the move) still left -0.86 mV (run cross_sf), so the level after the move does not follow the level before it in a straight line at this corner. The testbench reads the top plates at the strobe's half-supply crossing, where the latch has begun to kick back onto them in the direction of its decision, which is the likely cause. The comparator decided each input that it was given with the right sign. Reading the top plates before the strobe starts to rise would mend the testbench, and has not been tried.

The bootstrap_stress row, a project row, is missed here as it is at every locked corner, by 28 to 38 mV, worst at ff_cold_highrc. The design notes and the open items give the terms that remain and the attempts.
