// Converter model: controller RTL and two real-number channels

module invar_twin_converter
  import invar_twin_model_pkg::*;
#(
    parameter int PAIRS        = 4096,
    parameter int ACTIVITY_MIN = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  longint     edge_count,
    input  real        segment_delay_s[7],
    input  real        bit_delay_s[4],
    input  real        channel_setting[8],
    input  real        skew_under_test_s,
    input  real        amplitude_v,
    input  real        frequency_hz,
    input  real        phase_rad,
    input  real        offset_ch1_v,
    input  real        offset_ch2_v,
    input  longint     seed,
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
    output logic [6:0] lms_code,
    output real        instant_ch1_s
);

  logic comp_ch1;
  logic comp_ch2;
  real  mid_code_delay_s;
  real  instant_ch2_s;

  // Controller RTL, unchanged
  invar_twin_ctrl #(
      .PAIRS       (PAIRS),
      .ACTIVITY_MIN(ACTIVITY_MIN)
  ) controller (
      .clk          (clk),
      .rst_n        (rst_n),
      .cal_en       (cal_en),
      .comp_ch1     (comp_ch1),
      .comp_ch2     (comp_ch2),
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

  // Sampling instants from the decoded delay lines
  // The delay at code 0 is common to both channels, so each instant is taken from mid-code.
  always_comb begin
    mid_code_delay_s = line_delay_s(7'b0001111, 4'b0000, segment_delay_s, bit_delay_s);
    instant_ch1_s = skew_under_test_s + line_delay_s(therm_ch1, bin_ch1, segment_delay_s, bit_delay_s)
                  - mid_code_delay_s;
    instant_ch2_s = line_delay_s(therm_ch2, bin_ch2, segment_delay_s, bit_delay_s) - mid_code_delay_s;
  end

  // Both channels share the corner's figures and differ in offset
  `define CHANNEL_SETTINGS \
      .amplitude_v          (amplitude_v), \
      .angular_hz           (2.0 * PI * frequency_hz), \
      .phase_rad            (phase_rad), \
      .sampler_bandwidth_hz (channel_setting[0]), \
      .settle_tau_s         (channel_setting[1]), \
      .settle_window_s      (channel_setting[2]), \
      .comparator_noise_v   (channel_setting[3]), \
      .comparator_decision_s(channel_setting[4]), \
      .comparator_tau_s     (channel_setting[5]), \
      .decision_window_s    (channel_setting[6]), \
      .ktc_noise_v          (channel_setting[7]), \
      .seed                 (seed)

  invar_twin_channel #(.CHANNEL(1)) channel_1 (
      .clk       (clk),
      .edge_count(edge_count),
      .track     (track_ch1),
      .strobe_en (strobe_en_ch1),
      .up        (up_ch1),
      .dn        (dn_ch1),
      .instant_s (instant_ch1_s),
      .offset_v  (offset_ch1_v),
      `CHANNEL_SETTINGS,
      .comp      (comp_ch1)
  );

  invar_twin_channel #(.CHANNEL(2)) channel_2 (
      .clk       (clk),
      .edge_count(edge_count),
      .track     (track_ch2),
      .strobe_en (strobe_en_ch2),
      .up        (up_ch2),
      .dn        (dn_ch2),
      .instant_s (instant_ch2_s),
      .offset_v  (offset_ch2_v),
      `CHANNEL_SETTINGS,
      .comp      (comp_ch2)
  );

  `undef CHANNEL_SETTINGS

endmodule
