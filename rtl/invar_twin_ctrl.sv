// invar-twin controller

module invar_twin_ctrl #(
    parameter int PAIRS        = 4096,
    parameter int ACTIVITY_MIN = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       comp_ch1,
    input  logic       comp_ch2,
    output logic       track_ch1,
    output logic       track_ch2,
    output logic       strobe_en_ch1,
    output logic       strobe_en_ch2,
    output logic [6:0] up_ch1,
    output logic [6:0] dn_ch1,
    output logic [6:0] up_ch2,
    output logic [6:0] dn_ch2,
    output logic [6:0] therm_ch1,
    output logic [3:0] bin_ch1,
    output logic [6:0] therm_ch2,
    output logic [3:0] bin_ch2,
    output logic [7:0] dout,
    output logic       dout_ch,
    output logic       dout_valid,
    output logic [6:0] lms_code
);

  logic [3:0] cycle_ch1;
  logic [3:0] cycle_ch2;
  logic [7:0] word_ch1;
  logic [7:0] word_ch2;
  logic       word_done_ch1;
  logic       word_done_ch2;
  logic       take_ch1;
  logic       take_ch2;
  logic       keep_last;
  logic       last_next;
  logic [7:1] stage_upper;
  logic       stage_last;
  logic       stage_ch;
  logic       stage_valid;
  logic [7:1] dout_upper;
  logic       dout_last;
  logic [6:0] code;
  logic [6:0] code_next;

  // Generate the frame phases
  invar_twin_phase phase (
      .clk      (clk),
      .rst_n    (rst_n),
      .cycle_ch1(cycle_ch1),
      .cycle_ch2(cycle_ch2)
  );

  // Convert on both channels
  invar_twin_sar sar_ch1 (
      .clk      (clk),
      .rst_n    (rst_n),
      .cycle    (cycle_ch1),
      .comp     (comp_ch1),
      .track    (track_ch1),
      .strobe_en(strobe_en_ch1),
      .up       (up_ch1),
      .dn       (dn_ch1),
      .word     (word_ch1),
      .word_done(word_done_ch1)
  );

  invar_twin_sar sar_ch2 (
      .clk      (clk),
      .rst_n    (rst_n),
      .cycle    (cycle_ch2),
      .comp     (comp_ch2),
      .track    (track_ch2),
      .strobe_en(strobe_en_ch2),
      .up       (up_ch2),
      .dn       (dn_ch2),
      .word     (word_ch2),
      .word_done(word_done_ch2)
  );

  // Stage the words
  // The two channels close their words five cycles apart, so they never collide here. The
  // eighth decision arrives late in the cycle, so it passes only the gate before stage_last, a
  // module that synthesis keeps whole, and reaches dout one cycle later from a register.
  assign take_ch1  = rst_n && word_done_ch1;
  assign take_ch2  = rst_n && !word_done_ch1 && word_done_ch2;
  assign keep_last = rst_n && !word_done_ch1 && !word_done_ch2 && stage_last;

  invar_twin_last_gate last_gate (
      .comp_ch1 (comp_ch1),
      .comp_ch2 (comp_ch2),
      .take_ch1 (take_ch1),
      .take_ch2 (take_ch2),
      .keep_last(keep_last),
      .last_next(last_next)
  );

  always_ff @(posedge clk) begin
    stage_last <= last_next;
    if (!rst_n) begin
      stage_upper <= 7'd0;
      stage_ch    <= 1'b0;
      stage_valid <= 1'b0;
    end else begin
      stage_valid <= word_done_ch1 | word_done_ch2;
      if (word_done_ch1) begin
        stage_upper <= word_ch1[7:1];
        stage_ch    <= 1'b0;
      end else if (word_done_ch2) begin
        stage_upper <= word_ch2[7:1];
        stage_ch    <= 1'b1;
      end
    end
  end

  // Present the word
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      dout_upper <= 7'd0;
      dout_last  <= 1'b0;
      dout_ch    <= 1'b0;
      dout_valid <= 1'b0;
    end else begin
      dout_upper <= stage_upper;
      dout_last  <= stage_last;
      dout_ch    <= stage_ch;
      dout_valid <= stage_valid;
    end
  end

  assign dout = {dout_upper, dout_last};

  // Run the skew loop on the staged words
  // The loop reads the stage, so the dout pins drive nothing else.
  invar_twin_skew_lms #(
      .PAIRS       (PAIRS),
      .ACTIVITY_MIN(ACTIVITY_MIN)
  ) skew_lms (
      .clk       (clk),
      .rst_n     (rst_n),
      .cal_en    (cal_en),
      .word      ({stage_upper, stage_last}),
      .word_ch   (stage_ch),
      .word_valid(stage_valid),
      .code      (code),
      .code_next (code_next)
  );

  // Register the code for its pin
  // lms_code leaves from a register of its own beside its pin, loaded with the loop's code. It
  // is a module that synthesis keeps whole, so its low bits are not merged with the bin lines'
  // registers, which hold the same value.
  invar_twin_code_port code_port (
      .clk     (clk),
      .rst_n   (rst_n),
      .code    (code_next),
      .lms_code(lms_code)
  );

  // Decode the delay codes
  // Channel 2 stays at mid-code. The loop decides its step in channel 1 cycle 8, and its code
  // and the decoded lines move together in cycle 9, while that delay line is idle between its
  // sampling edge (cycle 2) and its next track edge (cycle 0).
  invar_twin_delay_decode delay_ch1 (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code_next),
      .therm(therm_ch1),
      .bin  (bin_ch1)
  );

  invar_twin_delay_decode delay_ch2 (
      .clk  (clk),
      .rst_n(rst_n),
      .code (7'd64),
      .therm(therm_ch2),
      .bin  (bin_ch2)
  );

endmodule

// Last gate before the staged eighth decision

(* keep_hierarchy *)
module invar_twin_last_gate (
    input  logic comp_ch1,
    input  logic comp_ch2,
    input  logic take_ch1,
    input  logic take_ch2,
    input  logic keep_last,
    output logic last_next
);

  assign last_next = (take_ch1 && comp_ch1) || (take_ch2 && comp_ch2) || keep_last;

endmodule

// Port register of the delay code

(* keep_hierarchy *)
module invar_twin_code_port (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code,
    output logic [6:0] lms_code
);

  always_ff @(posedge clk) begin
    if (!rst_n) lms_code <= 7'd64;
    else lms_code <= code;
  end

endmodule
