// Controller reset test

`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 6.25;
  localparam int RESET_CYCLES = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       comp_ch1 = 1'b0;
  logic       comp_ch2 = 1'b1;
  logic       track_ch1;
  logic       track_ch2;
  logic       strobe_en_ch1;
  logic       strobe_en_ch2;
  logic [6:0] up_ch1;
  logic [6:0] dn_ch1;
  logic [6:0] up_ch2;
  logic [6:0] dn_ch2;
  logic [6:0] therm_ch1;
  logic [3:0] bin_ch1;
  logic [6:0] therm_ch2;
  logic [3:0] bin_ch2;
  logic [7:0] dout;
  logic       dout_ch;
  logic       dout_valid;
  logic [6:0] lms_code;
  int         unknown = 0;

  invar_twin_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown bits of one output
  function automatic int unknown_bits(input string name, input logic [7:0] value, input int width);
    int count = 0;
    for (int index = 0; index < width; index++) begin
      if ($isunknown(value[index])) begin
        $display("reset_test: %s[%0d] is %b after reset", name, index, value[index]);
        count++;
      end
    end
    return count;
  endfunction

  initial begin
    // Hold reset over a few edges
    $display("reset_test: reset held for %0d cycles", RESET_CYCLES);
    repeat (RESET_CYCLES) @(posedge clk);

    // Release it between edges and look before the next one
    @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD / 4);

    unknown += unknown_bits("track_ch1", 8'(track_ch1), 1);
    unknown += unknown_bits("track_ch2", 8'(track_ch2), 1);
    unknown += unknown_bits("strobe_en_ch1", 8'(strobe_en_ch1), 1);
    unknown += unknown_bits("strobe_en_ch2", 8'(strobe_en_ch2), 1);
    unknown += unknown_bits("up_ch1", 8'(up_ch1), 7);
    unknown += unknown_bits("dn_ch1", 8'(dn_ch1), 7);
    unknown += unknown_bits("up_ch2", 8'(up_ch2), 7);
    unknown += unknown_bits("dn_ch2", 8'(dn_ch2), 7);
    unknown += unknown_bits("therm_ch1", 8'(therm_ch1), 7);
    unknown += unknown_bits("bin_ch1", 8'(bin_ch1), 4);
    unknown += unknown_bits("therm_ch2", 8'(therm_ch2), 7);
    unknown += unknown_bits("bin_ch2", 8'(bin_ch2), 4);
    unknown += unknown_bits("dout", dout, 8);
    unknown += unknown_bits("dout_ch", 8'(dout_ch), 1);
    unknown += unknown_bits("dout_valid", 8'(dout_valid), 1);
    unknown += unknown_bits("lms_code", 8'(lms_code), 7);

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
