// Controller wrapper for d_cosim

// The 71 outputs leave as three ports because the vlnggen shim handles no port wider than
// 32 bits. Verilator lists ports by width class (up to 8 bits, then up to 32) and keeps
// declaration order within a class, so high, middle and low reach d_cosim in that order.
module invar_twin_cosim (
    input  logic [4:0]  cosim_in,
    output logic [6:0]  cosim_out_high,
    output logic [31:0] cosim_out_middle,
    output logic [31:0] cosim_out_low
);

  logic [70:0] cosim_out;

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

  invar_twin_ctrl ctrl (
      .clk          (cosim_in[0]),
      .rst_n        (cosim_in[1]),
      .cal_en       (cosim_in[2]),
      .comp_ch1     (cosim_in[3]),
      .comp_ch2     (cosim_in[4]),
      .track_ch1    (track_ch1),
      .track_ch2    (track_ch2),
      .strobe_en_ch1(strobe_en_ch1),
      .strobe_en_ch2(strobe_en_ch2),
      .up_ch1       (up_ch1),
      .dn_ch1       (dn_ch1),
      .up_ch2       (up_ch2),
      .dn_ch2       (dn_ch2),
      .therm_ch1    (therm_ch1),
      .bin_ch1      (bin_ch1),
      .therm_ch2    (therm_ch2),
      .bin_ch2      (bin_ch2),
      .dout         (dout),
      .dout_ch      (dout_ch),
      .dout_valid   (dout_valid),
      .lms_code     (lms_code)
  );

  // Pack the outputs, track_ch1 at bit 0
  assign cosim_out = {
    lms_code,
    dout_valid,
    dout_ch,
    dout,
    bin_ch2,
    therm_ch2,
    bin_ch1,
    therm_ch1,
    dn_ch2,
    up_ch2,
    dn_ch1,
    up_ch1,
    strobe_en_ch2,
    strobe_en_ch1,
    track_ch2,
    track_ch1
  };

  assign cosim_out_high   = cosim_out[70:64];
  assign cosim_out_middle = cosim_out[63:32];
  assign cosim_out_low    = cosim_out[31:0];

endmodule
