// invar-twin real-number model

module invar_twin_model
  import invar_twin_model_pkg::*;
;

  localparam int RECORD_WORDS = 8192;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b1;
  longint edge_count = 0;

  logic [7:0] dout;
  logic       dout_ch;
  logic       dout_valid;
  logic [6:0] lms_code;

  real parameter_value[string];
  real segment_delay_s[7];
  real bit_delay_s[4];
  real skew_under_test_s;
  real instant_ch1_s;
  real channel_setting[8];
  real amplitude_v;
  real frequency_hz;
  real phase_rad;
  real offset_ch1_v;
  real offset_ch2_v;
  longint seed;

  int iterations;
  int iteration = 0;
  int recorded = 0;
  logic recording = 1'b0;
  int trajectory_file;
  int record_file;

  // Converter under test
  invar_twin_converter converter (
      .clk              (clk),
      .rst_n            (rst_n),
      .cal_en           (cal_en),
      .edge_count       (edge_count),
      .segment_delay_s  (segment_delay_s),
      .bit_delay_s      (bit_delay_s),
      .channel_setting  (channel_setting),
      .skew_under_test_s(skew_under_test_s),
      .amplitude_v      (amplitude_v),
      .frequency_hz     (frequency_hz),
      .phase_rad        (phase_rad),
      .offset_ch1_v     (offset_ch1_v),
      .offset_ch2_v     (offset_ch2_v),
      .seed             (seed),
      .track_ch1        (),
      .track_ch2        (),
      .strobe_en_ch1    (),
      .strobe_en_ch2    (),
      .up_ch1           (),
      .dn_ch1           (),
      .up_ch2           (),
      .dn_ch2           (),
      .therm_ch1        (),
      .bin_ch1          (),
      .therm_ch2        (),
      .bin_ch2          (),
      .dout             (dout),
      .dout_ch          (dout_ch),
      .dout_valid       (dout_valid),
      .lms_code         (lms_code),
      .instant_ch1_s    (instant_ch1_s)
  );

  // Accept plain numbers only, so a unit suffix stops the run
  function automatic logic is_number(input string text);
    if (text.len() == 0) return 1'b0;
    for (int k = 0; k < text.len(); k++) begin
      byte character = text.getc(k);
      if (!((character >= 8'h30 && character <= 8'h39) || character == 8'h2e || character == 8'h2b
            || character == 8'h2d || character == 8'h65 || character == 8'h45))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // Read one name = value line a time
  task automatic read_parameters(input string path);
    int file;
    int line_number = 0;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);

    while ($fgets(line, file) > 0) begin
      string name;
      string text;
      string token;
      string rest;
      real value;
      int equals = -1;
      int first;
      int last;

      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line.getc(k) == 8'h3d && equals < 0) equals = k;

      // Skip blank and comment lines
      if ($sscanf(line, "%s", text) != 1) continue;
      if (text.getc(0) == 8'h2a || text.getc(0) == 8'h23) continue;
      if (equals < 0) $fatal(1, "%s:%0d: no '=' in line: %s", path, line_number, line);

      first = 0;
      last  = equals - 1;
      while (first <= last && (line.getc(first) == 8'h20 || line.getc(first) == 8'h09)) first++;
      while (last >= first && (line.getc(last) == 8'h20 || line.getc(last) == 8'h09)) last--;
      name = line.substr(first, last);

      text = line.substr(equals + 1, line.len() - 1);
      token = "";
      rest  = "";
      void'($sscanf(text, "%s %s", token, rest));
      if (rest != "" || !is_number(token) || $sscanf(token, "%g", value) != 1)
        $fatal(1, "%s:%0d: unparsable value for %s: %s", path, line_number, name, text);
      if (parameter_value.exists(name)) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
      parameter_value[name] = value;
    end
    $fclose(file);

    // Check every name against the interface
    for (int k = 0; k < PARAMETER_COUNT; k++)
      if (!parameter_value.exists(parameter_name(k)))
        $fatal(1, "%s: parameter %s missing", path, parameter_name(k));
    foreach (parameter_value[name]) begin
      logic known = 1'b0;
      for (int k = 0; k < PARAMETER_COUNT; k++) if (name == parameter_name(k)) known = 1'b1;
      if (!known) $fatal(1, "%s: unknown parameter %s", path, name);
    end
  endtask

  function automatic real parameter_by_index(input int index);
    string name;
    name = parameter_name(index);
    return parameter_value[name];
  endfunction

  // Snap a tone within 0.01 bins onto its coherent bin
  // 15.1055 MHz is 0.008 bins from bin 3867 of 8192, and that much leakage alone would cost
  // the exact-bin SNDR about 9 dB. The locked tone (15.1 MHz, 0.4 bins off) is left alone.
  function automatic real coherent_hz(input real frequency_hz);
    real cycles = frequency_hz * RECORD_WORDS * PERIOD_S * 5.0;
    real whole = real'($rtoi(cycles + 0.5));
    if ((cycles - whole) ** 2 > 1e-4) return frequency_hz;
    return whole / (RECORD_WORDS * PERIOD_S * 5.0);
  endfunction

  function automatic real real_plusarg(input string name, input real fallback);
    real value;
    string text;
    string format;
    format = {name, "=%s"};
    if (!$value$plusargs(format, text)) return fallback;
    if (!is_number(text) || $sscanf(text, "%g", value) != 1)
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic string string_plusarg(input string name);
    string text;
    string format;
    format = {name, "=%s"};
    if (!$value$plusargs(format, text)) $fatal(1, "plusarg +%s=FILE is required", name);
    return text;
  endfunction

  // Set up the run
  initial begin
    string params_path;
    string trajectory_path;
    string record_path;

    params_path     = string_plusarg("params");
    trajectory_path = string_plusarg("trajectory");
    record_path     = string_plusarg("record");
    read_parameters(params_path);

    for (int k = 0; k < 7; k++) segment_delay_s[k] = parameter_by_index(k);
    for (int k = 0; k < 4; k++) bit_delay_s[k] = parameter_by_index(k + 7);
    skew_under_test_s = real_plusarg("skew_ps", 80.0) * 1e-12;
    frequency_hz      = coherent_hz(real_plusarg("freq_hz", 15.1055e6));
    amplitude_v       = FULL_SCALE_PEAK_V * 10.0 ** (real_plusarg("amplitude_dbfs", -1.0) / 20.0);
    phase_rad         = real_plusarg("phase_deg", 0.0) * PI / 180.0;
    iterations        = int'(real_plusarg("iterations", 100.0));
    cal_en            = real_plusarg("cal_en", 1.0) != 0.0;
    seed              = longint'(real_plusarg("seed", 1.0));
    if (iterations < 1) $fatal(1, "+iterations must be at least 1");

    for (int k = 0; k < 8; k++) channel_setting[k] = parameter_by_index(k + 11);
    offset_ch1_v = real_plusarg("offset_ch1_mv", 2.1213) * 1e-3;
    offset_ch2_v = real_plusarg("offset_ch2_mv", -2.1213) * 1e-3;

    trajectory_file = $fopen(trajectory_path, "w");
    if (trajectory_file == 0) $fatal(1, "cannot write trajectory file %s", trajectory_path);
    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "cannot write record file %s", record_path);
    $display("model: %s, skew %.1f ps, tone %.9g Hz, %0d iterations, seed %0d", params_path,
             skew_under_test_s * 1e12, frequency_hz, iterations, seed);
  end

  // Run the clock
  always #3125 clk = ~clk;

  // Count edges and release reset after a few
  always @(posedge clk) begin
    edge_count <= edge_count + 1;
    if (edge_count == 3) rst_n <= 1'b1;
  end

  // Write the trajectory, then the record
  // The code written for an iteration is the one the loop steps from at its end, which was in
  // force for every channel 1 sample of the iteration except its first.
  always @(posedge clk) begin
    if (rst_n && converter.controller.skew_lms.iteration_done && iteration < iterations) begin
      iteration <= iteration + 1;
      $fdisplay(trajectory_file, "%0d %0d %.4f", iteration + 1, lms_code, instant_ch1_s * 1e12);
      if ((iteration + 1) % 10 == 0 || iteration + 1 == iterations)
        $display("model: iteration %0d code %0d skew %.2f ps", iteration + 1, lms_code, instant_ch1_s * 1e12);
      if (iteration + 1 == iterations) recording <= 1'b1;
    end

    if (recording && dout_valid) begin
      $fdisplay(record_file, "%0d %0d", dout_ch ? 2 : 1, dout);
      recorded <= recorded + 1;
      if (recorded + 1 == RECORD_WORDS) begin
        $fclose(trajectory_file);
        $fclose(record_file);
        $display("model: recorded %0d words, late decisions %0d on channel 1 and %0d on channel 2",
                 RECORD_WORDS, converter.channel_1.late_decisions, converter.channel_2.late_decisions);
        $finish;
      end
    end
  end

endmodule
