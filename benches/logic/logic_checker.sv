// Self-checks of one converter model

module invar_twin_logic_checker
  import invar_twin_model_pkg::*;
#(
    parameter string NAME         = "converter",
    parameter int    PAIRS        = 4096,
    parameter int    ACTIVITY_MIN = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       exact_words,
    input  logic       track_ch1,
    input  logic       track_ch2,
    input  logic       strobe_en_ch1,
    input  logic       strobe_en_ch2,
    input  logic [6:0] up_ch1,
    input  logic [6:0] dn_ch1,
    input  logic [6:0] up_ch2,
    input  logic [6:0] dn_ch2,
    input  logic [6:0] therm_ch1,
    input  logic [3:0] bin_ch1,
    input  logic [6:0] therm_ch2,
    input  logic [3:0] bin_ch2,
    input  logic [7:0] dout,
    input  logic       dout_ch,
    input  logic       dout_valid,
    input  logic [6:0] lms_code,
    input  longint     balance,
    input  longint     activity,
    input  logic       iteration_done,
    input  real        held_ch1_v,
    input  real        held_ch2_v,
    input  longint     samples_ch1,
    input  longint     samples_ch2,
    output int         checks,
    output int         failures,
    output int         iterations,
    output int         quiet_iterations,
    output int         active_iterations,
    output int         held_at_low_end,
    output int         held_at_high_end,
    output int         unbalanced_quiet_iterations,
    output longint     last_activity
);

  localparam int REPORTED_FAILURES = 20;

  longint edges;
  logic   reset_edge;

  int     strobes[2];
  logic   seen_word;
  logic   last_word_ch;
  longint last_word_edge;
  longint last_samples[2];
  int     ideal_codes[2][$];

  logic [7:0] before_word;
  logic       before_seen;
  logic [7:0] held_word;
  logic       pair_open;
  longint     reference_balance;
  longint     reference_activity;
  int         reference_pairs;
  longint     finished_balance[$];
  longint     finished_activity[$];

  int         step_due_in;
  logic [6:0] expected_code;
  logic [6:0] code_last_cycle;
  logic       iteration_last_cycle;
  logic       iteration_two_cycles_ago;
  logic [6:0] therm_last_cycle;
  logic [3:0] bin_last_cycle;

  initial begin
    checks            = 0;
    failures          = 0;
    iterations        = 0;
    quiet_iterations  = 0;
    active_iterations = 0;
    held_at_low_end   = 0;
    held_at_high_end  = 0;
    unbalanced_quiet_iterations = 0;
    last_activity     = 0;
    edges             = 0;
    reset_edge        = 1'b0;
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("FAIL %s at edge %0d: %s", NAME, edges, message);
  endtask

  // Count a check and build its message only when it fails
  `define CHECK(condition, message) \
    begin \
      checks++; \
      if (!(condition)) fail(message); \
    end

  function automatic logic [6:0] segment_lines(input logic [6:0] code);
    return 7'h7f >> (3'd7 - code[6:4]);
  endfunction

  function automatic int ideal_code(input real held_v);
    real level = 128.0 + held_v / LSB_V;
    if (level < 0.0) return 0;
    if (level >= 255.0) return 255;
    return $rtoi(level);
  endfunction

  function automatic logic [7:0] distance(input logic [7:0] a, input logic [7:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Count edges since reset as the controller sees them
  always @(posedge clk) begin
    reset_edge <= !rst_n;
    edges      <= rst_n ? edges + 1 : 0;
  end

  // Check every cycle at the falling edge, when the outputs are settled
  always @(negedge clk) begin
    longint index;
    int cycle[2];
    logic armed[2];
    logic [6:0] up[2];
    logic [6:0] dn[2];
    logic track[2];
    logic strobe_en[2];

    up        = '{up_ch1, up_ch2};
    dn        = '{dn_ch1, dn_ch2};
    track     = '{track_ch1, track_ch2};
    strobe_en = '{strobe_en_ch1, strobe_en_ch2};

    // Collect the ideal code of each new sample
    if (samples_ch1 != last_samples[0]) ideal_codes[0].push_back(ideal_code(held_ch1_v));
    if (samples_ch2 != last_samples[1]) ideal_codes[1].push_back(ideal_code(held_ch2_v));
    last_samples = '{samples_ch1, samples_ch2};

    if (reset_edge) begin
      // Check the reset state and clear the references
      `CHECK(lms_code == 7'd64, $sformatf("code %0d in reset", lms_code));
      `CHECK(therm_ch1 == 7'b0001111 && bin_ch1 == 4'd0, "channel 1 lines not at 64 in reset");
      `CHECK(therm_ch2 == 7'b0001111 && bin_ch2 == 4'd0, "channel 2 lines not at 64 in reset");
      `CHECK(!dout_valid && !track_ch1 && !track_ch2 && !strobe_en_ch1 && !strobe_en_ch2,
            "word, track or strobe enable asserted in reset");
      `CHECK(up_ch1 == 0 && dn_ch1 == 0 && up_ch2 == 0 && dn_ch2 == 0, "DAC moved in reset");
      strobes            = '{0, 0};
      seen_word          = 1'b0;
      ideal_codes[0].delete();
      ideal_codes[1].delete();
      before_seen        = 1'b0;
      pair_open          = 1'b0;
      reference_balance  = 0;
      reference_activity = 0;
      reference_pairs    = 0;
      finished_balance.delete();
      finished_activity.delete();
      step_due_in        = 0;
    end else if (edges > 0) begin
      index    = edges - 1;
      cycle[1] = int'((9 + index) % 10);
      cycle[0] = int'((4 + index) % 10);
      armed[1] = index >= 3;
      armed[0] = index >= 8;

      for (int channel = 0; channel < 2; channel++) begin
        // Check the frame phases
        `CHECK(track[channel] == (cycle[channel] == 9 || cycle[channel] == 0),
              $sformatf("channel %0d track %b in cycle %0d", channel + 1, track[channel], cycle[channel]));
        `CHECK(strobe_en[channel] == (armed[channel] && cycle[channel] >= 2),
              $sformatf("channel %0d strobe enable %b in cycle %0d", channel + 1, strobe_en[channel],
                        cycle[channel]));

        // Check the DAC moves made so far
        `CHECK((up[channel] & dn[channel]) == 0, $sformatf("channel %0d up and dn both high", channel + 1));
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
          automatic logic decided = armed[channel] && cycle[channel] >= 3 && 6 - bit_index <= cycle[channel] - 3;
          `CHECK((up[channel][bit_index] ^ dn[channel][bit_index]) == decided,
                $sformatf("channel %0d bit %0d moved %b in cycle %0d", channel + 1, bit_index,
                          up[channel][bit_index] | dn[channel][bit_index], cycle[channel]));
        end

        // Count eight strobes a word
        if (strobe_en[channel]) strobes[channel]++;
        if (cycle[channel] == 1 && armed[channel] && index > 10) begin
          `CHECK(strobes[channel] == 8, $sformatf("channel %0d made %0d decisions", channel + 1, strobes[channel]));
          strobes[channel] = 0;
        end
      end

      // Check the delay lines
      // The lines and lms_code are both registered from the loop's code, so they move together.
      `CHECK(therm_ch2 == 7'b0001111 && bin_ch2 == 4'd0, "channel 2 lines moved from 64");
      `CHECK(therm_ch1 == segment_lines(lms_code) && bin_ch1 == lms_code[3:0],
            $sformatf("channel 1 lines %b %b for code %0d", therm_ch1, bin_ch1, lms_code));
      if (therm_ch1 != therm_last_cycle || bin_ch1 != bin_last_cycle)
        `CHECK(cycle[0] >= 3, $sformatf("channel 1 lines changed in its cycle %0d", cycle[0]));
      if (lms_code != code_last_cycle)
        `CHECK(iteration_two_cycles_ago, "code moved outside the end of an iteration");

      // Check the interleaved words
      // A word is presented in its channel's cycle 1, one cycle after the eighth decision is staged.
      if (dout_valid) begin
        `CHECK(cycle[dout_ch ? 1 : 0] == 1, $sformatf("word of channel %0d in its cycle %0d",
                                                     dout_ch + 1, cycle[dout_ch ? 1 : 0]));
        if (seen_word) begin
          `CHECK(dout_ch != last_word_ch, "two words in a row from one channel");
          `CHECK(edges - last_word_edge == 5, $sformatf("words %0d edges apart", edges - last_word_edge));
        end
        seen_word      = 1'b1;
        last_word_ch   = dout_ch;
        last_word_edge = edges;

        if (ideal_codes[dout_ch ? 1 : 0].size() > 0) begin
          automatic int ideal = ideal_codes[dout_ch ? 1 : 0].pop_front();
          if (exact_words)
            `CHECK(int'(dout) == ideal, $sformatf("channel %0d word %0d, ideal %0d", dout_ch + 1, dout, ideal));
        end

        // Pair the words as the estimator does
        if (dout_ch) begin
          if (pair_open) begin
            reference_balance  += longint'(distance(held_word, before_word)) - longint'(distance(held_word, dout));
            reference_activity += longint'(distance(held_word, before_word)) + longint'(distance(held_word, dout));
            pair_open = 1'b0;
            if (++reference_pairs == PAIRS) begin
              finished_balance.push_back(reference_balance);
              finished_activity.push_back(reference_activity);
              reference_balance  = 0;
              reference_activity = 0;
              reference_pairs    = 0;
            end
          end
          before_word = dout;
          before_seen = 1'b1;
        end else if (before_seen) begin
          held_word = dout;
          pair_open = 1'b1;
        end
      end

      // Check the step taken after the last iteration
      // lms_code shows the step two edges after the iteration closes.
      if (step_due_in > 0) begin
        step_due_in--;
        if (step_due_in == 0)
          `CHECK(lms_code == expected_code, $sformatf("code %0d after the iteration, expected %0d",
                                                     lms_code, expected_code));
      end

      // Check the estimator's sums and work out the step
      if (iteration_done) begin
        iterations++;
        `CHECK(finished_balance.size() > 0, "iteration closed before the reference's last pair");
        if (finished_balance.size() > 0) begin
          automatic longint expected_balance = finished_balance.pop_front();
          automatic longint expected_activity = finished_activity.pop_front();
          logic active;
          `CHECK(balance == expected_balance, $sformatf("balance %0d, reference %0d", balance, expected_balance));
          `CHECK(activity == expected_activity, $sformatf("activity %0d, reference %0d", activity, expected_activity));

          active        = expected_activity >= longint'(ACTIVITY_MIN);
          last_activity = expected_activity;
          expected_code = lms_code;
          if (cal_en && active) begin
            if (expected_balance > 0 && lms_code != 7'd0) expected_code = lms_code - 7'd1;
            if (expected_balance < 0 && lms_code != 7'd127) expected_code = lms_code + 7'd1;
          end
          if (active) active_iterations++;
          else quiet_iterations++;
          if (!active && expected_balance != 0) unbalanced_quiet_iterations++;
          if (cal_en && active && expected_balance > 0 && lms_code == 7'd0) held_at_low_end++;
          if (cal_en && active && expected_balance < 0 && lms_code == 7'd127) held_at_high_end++;
          step_due_in = 2;
        end
      end
    end

    code_last_cycle          = lms_code;
    iteration_two_cycles_ago = iteration_last_cycle;
    iteration_last_cycle     = iteration_done;
    therm_last_cycle     = therm_ch1;
    bin_last_cycle       = bin_ch1;
  end

  `undef CHECK

endmodule
