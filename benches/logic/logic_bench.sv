// Logic testbench of the controller in the converter model

module invar_twin_logic_bench
  import invar_twin_model_pkg::*;
;

  localparam int SHORT_PAIRS = 32;
  localparam int SHORT_ACTIVITY_MIN = 65536 * SHORT_PAIRS / 4096;
  localparam real COHERENT_HZ = 3867.0 / 8192.0 * 32e6;
  localparam real SLOW_TONE_HZ = 1e6;
  localparam real FAR_SKEW_S = 5e-9;
  localparam real TONE_V = FULL_SCALE_PEAK_V * 0.891250938;
  localparam int QUIET_ITERATIONS = 50;
  localparam longint WATCHDOG_EDGES = 4_000_000;

  logic   clk = 1'b0;
  longint edge_count = 0;

  real segment_delay_s[7] = '{default: 37e-12};
  real bit_delay_s[4] = '{2.3e-12, 4.6e-12, 9.2e-12, 18.4e-12};

  // Corner figures of the tt case, and an exact converter for word checks
  // The exact converter settles in 0.05 ns and has no noise or offset, so each word must be
  // the ideal code of its held sample.
  real typical_setting[8] = '{300e6, 0.35e-9, 2.7e-9, 0.5e-3, 0.36e-9, 40e-12, 2.1e-9, 0.06e-3};
  real exact_setting[8] = '{300e6, 0.05e-9, 2.7e-9, 0.0, 0.36e-9, 40e-12, 2.1e-9, 0.0};

  int bench_checks = 0;
  int bench_failures = 0;

  task automatic bench_check(input logic condition, input string message);
    bench_checks++;
    if (!condition) begin
      bench_failures++;
      $display("FAIL bench: %s", message);
    end
  endtask

  always #3125 clk = ~clk;

  always @(posedge clk) edge_count <= edge_count + 1;

  // One converter, its checker and its stimulus
  `define CONVERTER(INSTANCE, PAIRS_VALUE, ACTIVITY_VALUE, SETTING, TONE_HZ, OFFSET_V, EXACT) \
    real INSTANCE``_offset_v = OFFSET_V; \
    logic INSTANCE``_rst_n = 1'b0; \
    logic INSTANCE``_cal_en = 1'b1; \
    real INSTANCE``_skew_s = 0.0; \
    real INSTANCE``_amplitude_v = TONE_V; \
    logic [6:0] INSTANCE``_code; \
    int INSTANCE``_checks, INSTANCE``_failures, INSTANCE``_iterations, INSTANCE``_quiet, INSTANCE``_active; \
    int INSTANCE``_low_end, INSTANCE``_high_end, INSTANCE``_unbalanced; \
    longint INSTANCE``_activity; \
    logic INSTANCE``_track_ch1, INSTANCE``_track_ch2, INSTANCE``_strobe_en_ch1, INSTANCE``_strobe_en_ch2; \
    logic [6:0] INSTANCE``_up_ch1, INSTANCE``_dn_ch1, INSTANCE``_up_ch2, INSTANCE``_dn_ch2, INSTANCE``_therm_ch1, INSTANCE``_therm_ch2; \
    logic [3:0] INSTANCE``_bin_ch1, INSTANCE``_bin_ch2; \
    logic [7:0] INSTANCE``_dout; \
    logic INSTANCE``_dout_ch, INSTANCE``_dout_valid; \
    real INSTANCE``_instant_s; \
    invar_twin_converter #(.PAIRS(PAIRS_VALUE), .ACTIVITY_MIN(ACTIVITY_VALUE)) INSTANCE ( \
        .clk(clk), .rst_n(INSTANCE``_rst_n), .cal_en(INSTANCE``_cal_en), .edge_count(edge_count), \
        .segment_delay_s(segment_delay_s), .bit_delay_s(bit_delay_s), .channel_setting(SETTING), \
        .skew_under_test_s(INSTANCE``_skew_s), .amplitude_v(INSTANCE``_amplitude_v), \
        .frequency_hz(TONE_HZ), .phase_rad(0.3), .offset_ch1_v(INSTANCE``_offset_v), \
        .offset_ch2_v(-INSTANCE``_offset_v), .seed(7), \
        .track_ch1(INSTANCE``_track_ch1), .track_ch2(INSTANCE``_track_ch2), \
        .strobe_en_ch1(INSTANCE``_strobe_en_ch1), .strobe_en_ch2(INSTANCE``_strobe_en_ch2), \
        .up_ch1(INSTANCE``_up_ch1), .dn_ch1(INSTANCE``_dn_ch1), .up_ch2(INSTANCE``_up_ch2), .dn_ch2(INSTANCE``_dn_ch2), \
        .therm_ch1(INSTANCE``_therm_ch1), .bin_ch1(INSTANCE``_bin_ch1), .therm_ch2(INSTANCE``_therm_ch2), \
        .bin_ch2(INSTANCE``_bin_ch2), .dout(INSTANCE``_dout), .dout_ch(INSTANCE``_dout_ch), \
        .dout_valid(INSTANCE``_dout_valid), .lms_code(INSTANCE``_code), .instant_ch1_s(INSTANCE``_instant_s)); \
    invar_twin_logic_checker #(.NAME(`"INSTANCE`"), .PAIRS(PAIRS_VALUE), .ACTIVITY_MIN(ACTIVITY_VALUE)) INSTANCE``_checker ( \
        .clk(clk), .rst_n(INSTANCE``_rst_n), .cal_en(INSTANCE``_cal_en), .exact_words(EXACT), \
        .track_ch1(INSTANCE``_track_ch1), .track_ch2(INSTANCE``_track_ch2), \
        .strobe_en_ch1(INSTANCE``_strobe_en_ch1), .strobe_en_ch2(INSTANCE``_strobe_en_ch2), \
        .up_ch1(INSTANCE``_up_ch1), .dn_ch1(INSTANCE``_dn_ch1), .up_ch2(INSTANCE``_up_ch2), .dn_ch2(INSTANCE``_dn_ch2), \
        .therm_ch1(INSTANCE``_therm_ch1), .bin_ch1(INSTANCE``_bin_ch1), .therm_ch2(INSTANCE``_therm_ch2), \
        .bin_ch2(INSTANCE``_bin_ch2), .dout(INSTANCE``_dout), .dout_ch(INSTANCE``_dout_ch), \
        .dout_valid(INSTANCE``_dout_valid), .lms_code(INSTANCE``_code), \
        .balance(longint'(INSTANCE.controller.skew_lms.balance)), \
        .activity(longint'(INSTANCE.controller.skew_lms.activity)), \
        .iteration_done(INSTANCE.controller.skew_lms.iteration_done), \
        .held_ch1_v(INSTANCE.channel_1.held_v), .held_ch2_v(INSTANCE.channel_2.held_v), \
        .samples_ch1(INSTANCE.channel_1.samples), .samples_ch2(INSTANCE.channel_2.samples), \
        .checks(INSTANCE``_checks), .failures(INSTANCE``_failures), .iterations(INSTANCE``_iterations), \
        .quiet_iterations(INSTANCE``_quiet), .active_iterations(INSTANCE``_active), \
        .held_at_low_end(INSTANCE``_low_end), .held_at_high_end(INSTANCE``_high_end), \
        .unbalanced_quiet_iterations(INSTANCE``_unbalanced), \
        .last_activity(INSTANCE``_activity));

  `CONVERTER(short_loop, SHORT_PAIRS, SHORT_ACTIVITY_MIN, exact_setting, SLOW_TONE_HZ, 0.0, 1'b1)
  `CONVERTER(full_loop, 4096, 65536, typical_setting, COHERENT_HZ, 2.1213e-3, 1'b0)

  // Wait for iterations of one converter and the step that ends the last
  // lms_code leaves from its own register, so it shows the step one edge after the loop's code.
  task automatic wait_short(input int count);
    int target = short_loop_iterations + count;
    while (short_loop_iterations < target) @(posedge clk);
    @(posedge clk);
    #1;
  endtask

  task automatic wait_full(input int count);
    int target = full_loop_iterations + count;
    while (full_loop_iterations < target) @(posedge clk);
    @(posedge clk);
    #1;
  endtask

  // Stimuli change just after a rising edge, so the checkers and the RTL see them alike
  task automatic settle_after_edge();
    @(posedge clk);
    #1;
  endtask

  // Steps, saturation, freezing and reset on the short loop
  // Its 32-pair iterations see a 1 MHz tone and a skew far beyond the delay range, so that
  // every iteration steps the code the same way.
  task automatic run_short_loop();
    int limit;
    logic [6:0] frozen_code;

    repeat (4) settle_after_edge();
    short_loop_rst_n = 1'b1;

    // Saturate low from a late channel 1
    $display("logic bench: short loop, +5 ns to code 0");
    short_loop_skew_s = FAR_SKEW_S;
    wait_short(64);
    bench_check(short_loop_code == 0, $sformatf("short loop at code %0d after 64 steps down", short_loop_code));
    for (limit = 0; limit < 100 && short_loop_code != 0; limit++) wait_short(1);
    bench_check(short_loop_code == 0, $sformatf("short loop stopped at code %0d, not 0", short_loop_code));
    wait_short(20);
    bench_check(short_loop_code == 0, "short loop left code 0 while late");
    bench_check(short_loop_low_end >= 10, $sformatf("only %0d iterations pushed at code 0", short_loop_low_end));

    // Saturate high from an early channel 1
    $display("logic bench: short loop, -5 ns to code 127");
    short_loop_skew_s = -FAR_SKEW_S;
    wait_short(127);
    bench_check(short_loop_code == 127, $sformatf("short loop at code %0d after 127 steps up", short_loop_code));
    for (limit = 0; limit < 100 && short_loop_code != 127; limit++) wait_short(1);
    bench_check(short_loop_code == 127, $sformatf("short loop stopped at code %0d, not 127", short_loop_code));
    wait_short(20);
    bench_check(short_loop_code == 127, "short loop left code 127 while early");
    bench_check(short_loop_high_end >= 10, $sformatf("only %0d iterations pushed at code 127", short_loop_high_end));

    // Freeze the code with calibration off
    $display("logic bench: short loop, calibration off for 40 iterations at +5 ns");
    settle_after_edge();
    short_loop_cal_en = 1'b0;
    short_loop_skew_s = FAR_SKEW_S;
    frozen_code = short_loop_code;
    for (int iteration = 0; iteration < 40; iteration++) begin
      wait_short(1);
      bench_check(short_loop_code == frozen_code, $sformatf("code %0d moved from %0d with calibration off",
                                                            short_loop_code, frozen_code));
    end
    settle_after_edge();
    short_loop_cal_en = 1'b1;
    wait_short(6);
    bench_check(short_loop_code == frozen_code - 6, $sformatf("code %0d, not %0d, 6 iterations after calibration was on again",
                                                             short_loop_code, frozen_code - 6));

    // Reset in the middle of an iteration
    $display("logic bench: short loop, reset at code %0d", short_loop_code);
    repeat (37) settle_after_edge();
    short_loop_rst_n = 1'b0;
    repeat (3) settle_after_edge();
    bench_check(short_loop_code == 64, $sformatf("code %0d after reset", short_loop_code));
    short_loop_rst_n = 1'b1;

    // Step down from mid-code after reset
    $display("logic bench: short loop, 60 iterations at +5 ns after reset");
    wait_short(60);
    bench_check(short_loop_code == 4, $sformatf("code %0d, not 4, 60 iterations after reset", short_loop_code));
  endtask

  // Real-size iterations, then the quiet input on the full loop
  task automatic run_full_loop();
    logic [6:0] quiet_code;
    int quiet_before;
    int unbalanced_before;

    repeat (4) settle_after_edge();
    full_loop_rst_n = 1'b1;
    full_loop_skew_s = 80e-12;

    $display("logic bench: full loop, 6 iterations of the tone at +80 ps");
    wait_full(6);
    bench_check(full_loop_code == 58, $sformatf("full loop at code %0d after 6 iterations from +80 ps, not 58",
                                                full_loop_code));

    // Hold through noise alone
    // Without offsets the quiet input sits on the mid-scale threshold, so noise alone flips
    // the words and unbalances the estimator, which only the activity floor then holds.
    $display("logic bench: full loop, %0d iterations of noise alone", QUIET_ITERATIONS);
    settle_after_edge();
    full_loop_amplitude_v = 0.0;
    full_loop_offset_v = 0.0;
    wait_full(2);
    quiet_code = full_loop_code;
    quiet_before = full_loop_quiet;
    unbalanced_before = full_loop_unbalanced;
    for (int iteration = 0; iteration < QUIET_ITERATIONS; iteration++) begin
      wait_full(1);
      bench_check(full_loop_code == quiet_code, $sformatf("code %0d walked from %0d on noise alone",
                                                          full_loop_code, quiet_code));
      bench_check(full_loop_activity < 65536, $sformatf("activity %0d with the input quiet", full_loop_activity));
    end
    bench_check(full_loop_quiet - quiet_before == QUIET_ITERATIONS,
                $sformatf("%0d of %0d quiet iterations below the activity floor", full_loop_quiet - quiet_before,
                          QUIET_ITERATIONS));
    bench_check(full_loop_unbalanced - unbalanced_before >= QUIET_ITERATIONS / 2,
                $sformatf("noise unbalanced only %0d of %0d quiet iterations", full_loop_unbalanced - unbalanced_before,
                          QUIET_ITERATIONS));
  endtask

  task automatic report();
    $display("logic bench: short loop %0d checks, %0d failures over %0d iterations",
             short_loop_checks, short_loop_failures, short_loop_iterations);
    $display("logic bench: full loop %0d checks, %0d failures over %0d iterations",
             full_loop_checks, full_loop_failures, full_loop_iterations);
    $display("logic bench: bench %0d checks, %0d failures", bench_checks, bench_failures);
    $display("failures = %0d", short_loop_failures + full_loop_failures + bench_failures);
    $display("checks = %0d", short_loop_checks + full_loop_checks + bench_checks);
  endtask

  // Stop a run that hangs and count it as a failure
  // A controller that never closes an iteration would otherwise leave the waits open for ever.
  always @(posedge clk) begin
    if (edge_count == WATCHDOG_EDGES) begin
      bench_check(1'b0, $sformatf("sequences unfinished after %0d edges", WATCHDOG_EDGES));
      report();
      $finish;
    end
  end

  initial begin
    $display("logic bench: short loop of %0d pairs, full loop of 4096 pairs", SHORT_PAIRS);
    fork
      run_short_loop();
      run_full_loop();
    join
    report();
    $finish;
  end

endmodule
