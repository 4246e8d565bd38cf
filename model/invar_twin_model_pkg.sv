// Model constants and parameter names

package invar_twin_model_pkg;

  localparam real PERIOD_S = 6.25e-9;
  localparam real TRACK_WINDOW_S = 2.0 * PERIOD_S;
  localparam real LSB_V = 6.25e-3;
  localparam real FULL_SCALE_PEAK_V = 0.8;
  localparam real DECISION_REFERENCE_V = 1.0e-3;
  localparam real PI = 3.14159265358979323846;

  localparam int PARAMETER_COUNT = 19;

  function automatic string parameter_name(input int index);
    if (index < 7) return $sformatf("segment_delay_s_%0d", index);
    if (index < 11) return $sformatf("bit_delay_s_%0d", index - 7);
    case (index)
      11: return "sampler_bandwidth_hz";
      12: return "settle_tau_s";
      13: return "settle_window_s";
      14: return "comparator_noise_v";
      15: return "comparator_decision_s";
      16: return "comparator_tau_s";
      17: return "decision_window_s";
      default: return "ktc_noise_v";
    endcase
  endfunction

  // Delay of a code from its decoded lines
  function automatic real line_delay_s(input logic [6:0] therm, input logic [3:0] bin,
                                       input real segment_delay_s[7], input real bit_delay_s[4]);
    real delay_s = 0.0;
    for (int k = 0; k < 7; k++) if (therm[k]) delay_s += segment_delay_s[k];
    for (int k = 0; k < 4; k++) if (bin[k]) delay_s += bit_delay_s[k];
    return delay_s;
  endfunction

  // Scramble a seed into a generator state
  function automatic longint unsigned splitmix(input longint unsigned seed);
    longint unsigned z = seed + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h1 : z;
  endfunction

endpackage
