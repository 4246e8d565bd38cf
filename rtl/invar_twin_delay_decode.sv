// Delay code decoder

// The decoder loads the loop's next code, so its registers hold the same bits as the loop's own
// code register. Synthesis keeps it whole, so that they are not merged and the lines keep their
// own port registers.
(* keep_hierarchy *)
module invar_twin_delay_decode #(
    parameter logic [6:0] RESET_CODE = 7'd64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code,
    output logic [6:0] therm,
    output logic [3:0] bin
);

  function automatic logic [6:0] segments(input logic [2:0] count);
    return 7'h7f >> (3'd7 - count);
  endfunction

  // Register the segment and bit lines
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      therm <= segments(RESET_CODE[6:4]);
      bin   <= RESET_CODE[3:0];
    end else begin
      therm <= segments(code[6:4]);
      bin   <= code[3:0];
    end
  end

endmodule
