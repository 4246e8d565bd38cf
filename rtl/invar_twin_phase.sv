// Divide-by-ten phase generator

module invar_twin_phase (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] cycle_ch1,
    output logic [3:0] cycle_ch2
);

  function automatic logic [3:0] advance(input logic [3:0] cycle);
    return (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;
  endfunction

  function automatic logic [3:0] half_frame_later(input logic [3:0] cycle);
    return (cycle >= 4'd5) ? cycle - 4'd5 : cycle + 4'd5;
  endfunction

  // Count channel 2 and slave channel 1 to it
  // Reset parks channel 2 in cycle 8, so it starts tracking at the first edge after reset.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle_ch2 <= 4'd8;
      cycle_ch1 <= 4'd3;
    end else begin
      cycle_ch2 <= advance(cycle_ch2);
      cycle_ch1 <= half_frame_later(advance(cycle_ch2));
    end
  end

endmodule
