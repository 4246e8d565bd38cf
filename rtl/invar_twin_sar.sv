// SAR register of one channel

module invar_twin_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cycle,
    input  logic       comp,
    output logic       track,
    output logic       strobe_en,
    output logic [6:0] up,
    output logic [6:0] dn,
    output logic [7:0] word,
    output logic       word_done
);

  logic [3:0] upcoming;
  logic       armed;
  logic       armed_next;
  logic [6:0] bit_select;
  logic       clearing;
  logic [6:0] up_held_n;
  logic [6:0] dn_held;
  logic [6:0] decided_bit;
  logic [6:0] up_next;
  logic [6:0] dn_next;

  // Look one cycle ahead
  // Outputs are decoded from the cycle that starts at the next edge, so they come straight from flops.
  assign upcoming = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

  // Arm at the first sampling edge
  // Nothing is strobed or sent out until the channel has tracked once after reset.
  assign armed_next = armed | (upcoming == 4'd2);

  // Pick the bit decided by the last strobe
  assign bit_select = (upcoming >= 4'd3) ? 7'b1000000 >> (upcoming - 4'd3) : 7'd0;

  // Prepare both outcomes of the decision
  // The decision arrives late in the cycle, so it only passes the last gate before each
  // register. The gate is a module that synthesis keeps whole (keep_hierarchy).
  assign clearing    = !rst_n || upcoming == 4'd0;
  assign up_held_n   = clearing ? 7'h7f : ~up;
  assign dn_held     = clearing ? 7'd0 : dn;
  assign decided_bit = (clearing || !armed) ? 7'd0 : bit_select;

  invar_twin_decision_gate decision_gate (
      .comp         (comp),
      .up_held_n    (up_held_n),
      .dn_held      (dn_held),
      .decided_bit  (decided_bit),
      .decided_bit_n(~decided_bit),
      .up_next      (up_next),
      .dn_next      (dn_next)
  );

  // Close the word with the eighth decision
  assign word      = {dn, comp};
  assign word_done = armed && upcoming == 4'd0;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      armed     <= 1'b0;
      track     <= 1'b0;
      strobe_en <= 1'b0;
    end else begin
      armed     <= armed_next;
      track     <= upcoming == 4'd9 || upcoming == 4'd0;
      strobe_en <= armed_next && upcoming >= 4'd2;
    end
  end

  // Apply the decision
  always_ff @(posedge clk) begin
    up <= up_next;
    dn <= dn_next;
  end

`ifndef SYNTHESIS
  // Check the DAC selects
  // A bit with both up and dn high shorts vrefp to vrefn through the DAC drivers. The failure
  // is printed rather than raised with $error, because the d_cosim shim frees the Verilator
  // context after setup and $error or $fatal then hangs ngspice on a stale mutex.
  always @(posedge clk) begin
    assert (!rst_n || (up & dn) == 7'd0)
    else $display("Error: up and dn both high in %m: up %b dn %b", up, dn);
  end
`endif

endmodule

// Last gate before the DAC select registers

(* keep_hierarchy *)
module invar_twin_decision_gate (
    input  logic       comp,
    input  logic [6:0] up_held_n,
    input  logic [6:0] dn_held,
    input  logic [6:0] decided_bit,
    input  logic [6:0] decided_bit_n,
    output logic [6:0] up_next,
    output logic [6:0] dn_next
);

  // Set the decided bit on up for a low decision, on dn for a high one
  assign up_next = ~(up_held_n & (decided_bit_n | {7{comp}}));
  assign dn_next = dn_held | (decided_bit & {7{comp}});

endmodule
