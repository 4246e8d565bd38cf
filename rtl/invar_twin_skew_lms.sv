// Skew estimator and sign-LMS loop

module invar_twin_skew_lms #(
    parameter int PAIRS        = 4096,
    parameter int ACTIVITY_MIN = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [7:0] word,
    input  logic       word_ch,
    input  logic       word_valid,
    output logic [6:0] code,
    output logic [6:0] code_next
);

  localparam int COUNT_BITS    = $clog2(PAIRS);
  localparam int BALANCE_BITS  = $clog2(255 * PAIRS + 1) + 1;
  localparam int ACTIVITY_BITS = $clog2(2 * 255 * PAIRS + 1);
  localparam logic [31:0] ACTIVITY_FLOOR = ACTIVITY_MIN;
  localparam int BALANCE_UPPER  = BALANCE_BITS - 9;
  localparam int ACTIVITY_UPPER = ACTIVITY_BITS - 8;

  logic [7:0]        before_word;
  logic              before_seen;
  logic [7:0]        held_word;
  logic              pair_open;
  logic [7:0]        reference_word;
  logic signed [8:0] rise;
  logic signed [8:0] fall;
  logic signed [8:0] distance_rise;
  logic signed [8:0] distance_fall;
  logic              distance_after;
  logic              distance_greater;
  logic [7:0]        activity_step;
  logic signed [8:0] balance_step;
  logic              step_due;
  logic              pair_done;

  logic signed [BALANCE_BITS-1:0] balance;
  logic [ACTIVITY_BITS-1:0]       activity;
  logic [8:0]                     balance_low;
  logic [BALANCE_UPPER-1:0]       balance_upper;
  logic [BALANCE_UPPER-1:0]       balance_upper_up;
  logic [BALANCE_UPPER-1:0]       balance_upper_down;
  logic [9:0]                     balance_low_sum;
  logic [7:0]                     activity_low;
  logic [ACTIVITY_UPPER-1:0]      activity_upper;
  logic [ACTIVITY_UPPER-1:0]      activity_upper_up;
  logic [8:0]                     activity_low_sum;
  logic [COUNT_BITS-1:0]          pair_count;
  logic                           iteration_done;
  logic [6:0]                     code_down;
  logic [6:0]                     code_up;
  logic                           step_down;
  logic                           step_up;

  // Measure the distance to the neighbour
  // A channel 1 word is measured against the channel 2 word before it, and a channel 2 word
  // against the held channel 1 word. Both differences are found at once, so no negation follows.
  assign reference_word = word_ch ? held_word : before_word;
  assign rise           = $signed({1'b0, word}) - $signed({1'b0, reference_word});
  assign fall           = $signed({1'b0, reference_word}) - $signed({1'b0, word});

  // Pair each channel 1 word with its channel 2 neighbours
  // The pair closes on the next channel 2 word, even when that word opens a new iteration.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      before_word <= 8'd0;
      before_seen <= 1'b0;
      held_word   <= 8'd0;
      pair_open   <= 1'b0;
      step_due    <= 1'b0;
      pair_done   <= 1'b0;
    end else begin
      step_due  <= 1'b0;
      pair_done <= 1'b0;

      if (word_valid && word_ch) begin
        before_word <= word;
        before_seen <= 1'b1;
        if (pair_open) begin
          step_due  <= 1'b1;
          pair_done <= 1'b1;
          pair_open <= 1'b0;
        end
      end else if (word_valid && !word_ch && before_seen) begin
        held_word <= word;
        step_due  <= 1'b1;
        pair_open <= 1'b1;
      end
    end
  end

  // Register both differences of each word
  // A step is only added in the cycle after its word, when step_due is set, so the differences
  // load every cycle with neither reset nor enable in their logic. The sign of the rise picks
  // the distance in the adding cycle. A channel 1 distance counts positive in the balance and a
  // channel 2 distance negative, which only swaps the two differences.
  always_ff @(posedge clk) begin
    distance_rise  <= rise;
    distance_fall  <= fall;
    distance_after <= word_ch;
  end

  assign distance_greater = !distance_rise[8];
  assign activity_step    = distance_greater ? distance_rise[7:0] : distance_fall[7:0];
  assign balance_step     = (distance_greater ^ distance_after) ? distance_rise : distance_fall;

  // Split each sum at its step's width
  // Words arrive at least five cycles apart, so the upper part's neighbours are registered
  // long before the next step, and an add is only the lower part's adder and a choice between
  // registers. A step's sign counts as a borrow from the upper part.
  assign balance          = {balance_upper, balance_low};
  assign activity         = {activity_upper, activity_low};
  assign balance_low_sum  = {1'b0, balance_low} + {1'b0, balance_step[8:0]};
  assign activity_low_sum = {1'b0, activity_low} + {1'b0, activity_step};

  always_ff @(posedge clk) begin
    balance_upper_up   <= balance_upper + 1'b1;
    balance_upper_down <= balance_upper - 1'b1;
    activity_upper_up  <= activity_upper + 1'b1;
  end

  // Prepare both steps of the code
  // The code holds for a whole iteration, so its neighbours are ready long before the balance,
  // and the step at the iteration's end is only a choice between registers. Each saturates.
  always_ff @(posedge clk) begin
    code_down <= (code == 7'd0) ? code : code - 7'd1;
    code_up   <= (code == 7'd127) ? code : code + 7'd1;
  end

  // Decide the step in the cycle after the iteration closes
  // Positive balance means channel 1 samples late, so its delay code steps down. Only an
  // enabled loop on a busy input steps, because a quiet input would let noise on the last bits
  // walk the code at random. The code and the delay lines both load code_next one edge later.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      step_down <= 1'b0;
      step_up   <= 1'b0;
    end else begin
      step_down <= iteration_done && cal_en && 32'(activity) >= ACTIVITY_FLOOR && balance > 0;
      step_up   <= iteration_done && cal_en && 32'(activity) >= ACTIVITY_FLOOR && balance < 0;
    end
  end

  assign code_next = step_down ? code_down : (step_up ? code_up : code);

  always_ff @(posedge clk) begin
    if (!rst_n) code <= 7'd64;
    else code <= code_next;
  end

  // Accumulate over one iteration
  // Each distance is registered and added in the next cycle, so every sum takes one operand a
  // cycle. The next iteration's first step is added four cycles after the sums are cleared.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      balance_low    <= '0;
      balance_upper  <= '0;
      activity_low   <= '0;
      activity_upper <= '0;
      pair_count     <= '0;
      iteration_done <= 1'b0;
    end else if (iteration_done) begin
      iteration_done <= 1'b0;
      balance_low    <= '0;
      balance_upper  <= '0;
      activity_low   <= '0;
      activity_upper <= '0;
    end else if (step_due) begin
      balance_low  <= balance_low_sum[8:0];
      activity_low <= activity_low_sum[7:0];
      if (balance_low_sum[9] && !balance_step[8]) balance_upper <= balance_upper_up;
      else if (!balance_low_sum[9] && balance_step[8]) balance_upper <= balance_upper_down;
      if (activity_low_sum[8]) activity_upper <= activity_upper_up;

      // Close the iteration on its last pair
      if (pair_done) begin
        if (pair_count == COUNT_BITS'(PAIRS - 1)) begin
          pair_count     <= '0;
          iteration_done <= 1'b1;
        end else begin
          pair_count <= pair_count + 1'b1;
        end
      end
    end
  end

`ifndef SYNTHESIS
  // Check the spacing of the steps
  // The upper parts' neighbours are one cycle old, so two steps in a row would add stale ones.
  logic step_due_last;
  always @(posedge clk) begin
    step_due_last <= step_due;
    assert (!rst_n || !(step_due && step_due_last))
    else $display("Error: sum steps in consecutive cycles in %m");
  end
`endif

endmodule
