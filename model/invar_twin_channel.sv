// Real-number channel: sampler, DAC and comparator

module invar_twin_channel
  import invar_twin_model_pkg::*;
#(
    parameter int CHANNEL = 1
) (
    input  logic        clk,
    input  longint      edge_count,
    input  logic        track,
    input  logic        strobe_en,
    input  logic [6:0]  up,
    input  logic [6:0]  dn,
    input  real         instant_s,
    input  real         amplitude_v,
    input  real         angular_hz,
    input  real         phase_rad,
    input  real         offset_v,
    input  real         sampler_bandwidth_hz,
    input  real         settle_tau_s,
    input  real         settle_window_s,
    input  real         comparator_noise_v,
    input  real         comparator_decision_s,
    input  real         comparator_tau_s,
    input  real         decision_window_s,
    input  real         ktc_noise_v,
    input  longint      seed,
    output logic        comp
);

  real sampler_tau_s;
  real sampler_gain;
  real sampler_lag_rad;
  longint unsigned noise_state;
  logic seeded;

  logic switch_on;
  real  held_v;
  real  node_v;
  real  dac_target_v;
  logic fresh_sample;
  longint late_decisions;
  longint samples;

  // Draw a uniform number in (0, 1) by xorshift64*
  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return (real'((noise_state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a unit Gaussian by Box-Muller
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // Tracked input without the previous sample
  function automatic real steady_v(input real time_s);
    return sampler_gain * amplitude_v * $sin(angular_hz * time_s + phase_rad - sampler_lag_rad);
  endfunction

  // Comparator input after the DAC moves of this conversion
  function automatic real dac_v();
    real moved_v = 0.0;
    for (int k = 0; k < 7; k++) begin
      if (dn[k]) moved_v += real'(1 << k) * LSB_V;
      if (up[k]) moved_v -= real'(1 << k) * LSB_V;
    end
    return held_v - moved_v;
  endfunction

  initial begin
    comp           = 1'b0;
    switch_on      = 1'b0;
    held_v         = 0.0;
    node_v         = 0.0;
    dac_target_v   = 0.0;
    fresh_sample   = 1'b0;
    seeded         = 1'b0;
    late_decisions = 0;
    samples        = 0;
  end

  // Retime track and sample when the switch opens
  // The clock buffer's flop delays track by one cycle, so the switch closes at the edge after
  // track rises and opens at the edge after it falls, both through the same delay line.
  always @(posedge clk) begin
    if (!seeded) begin
      noise_state = splitmix(64'(seed) * 64'd2 + 64'(CHANNEL));
      seeded      = 1'b1;
    end

    if (switch_on && !track) begin
      real open_s;
      real close_s;
      sampler_tau_s   = 1.0 / (2.0 * PI * sampler_bandwidth_hz);
      sampler_gain    = 1.0 / $sqrt(1.0 + (angular_hz * sampler_tau_s) ** 2);
      sampler_lag_rad = $atan(angular_hz * sampler_tau_s);
      open_s  = real'(edge_count) * PERIOD_S + instant_s;
      close_s = open_s - TRACK_WINDOW_S;
      held_v  = steady_v(open_s)
              + (held_v - steady_v(close_s)) * $exp(-TRACK_WINDOW_S / sampler_tau_s)
              + ktc_noise_v * gaussian();
      node_v       = held_v;
      dac_target_v = held_v;
      fresh_sample = 1'b1;
      samples++;
    end
    switch_on <= track;
  end

  // Decide at each strobe
  // A decision slower than the decision window is not ready at the capturing edge. The
  // comparator's SR stage then still holds its previous decision, and that is what is read.
  always @(negedge clk) begin
    if (strobe_en) begin
      real target_v;
      real input_v;
      real magnitude_v;
      real decision_s;

      target_v = dac_v();
      if (!fresh_sample) begin
        automatic real before_move_s = PERIOD_S - settle_window_s;
        if (target_v != dac_target_v) begin
          node_v = dac_target_v + (node_v - dac_target_v) * $exp(-before_move_s / settle_tau_s);
          node_v = target_v + (node_v - target_v) * $exp(-settle_window_s / settle_tau_s);
        end else begin
          node_v = target_v + (node_v - target_v) * $exp(-PERIOD_S / settle_tau_s);
        end
      end
      dac_target_v = target_v;
      fresh_sample = 1'b0;

      input_v = node_v + offset_v + comparator_noise_v * gaussian();
      magnitude_v = (input_v > 0.0) ? input_v : -input_v;
      decision_s = (magnitude_v == 0.0) ? decision_window_s + 1.0
                 : comparator_decision_s + comparator_tau_s * $ln(DECISION_REFERENCE_V / magnitude_v);
      if (decision_s > decision_window_s) late_decisions++;
      else comp <= input_v > 0.0;
    end
  end

endmodule
