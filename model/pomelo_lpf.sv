// Pomelo filter model
`timescale 1ns / 1ps

module pomelo_lpf #(
  parameter string PARAMS_PLUSARG = "model_params",
  // The trapezoidal rule moves a frequency f by the fraction (pi T)^2 (f^2 - fp^2) / 3
  // when its step is prewarped at fp. With fp at the 264 MHz trim tone, 50 ps
  // keeps the shift under 0.01 % from 250 to 280 MHz, 0.08 % at 400 MHz and
  // 0.4 % at 750 MHz, well inside the 0.2 % allowed on the bandwidth against
  // the exact response. Icarus time goes with the step count, so the step is
  // no finer. 50 ps also puts whole periods of 10 and 250 MHz on the grid.
  parameter real STEP_NS = 0.05
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic [4:0] code,
  input  logic       pd,
  input  real        iref
);

  localparam int SECTIONS = 3;
  localparam int FITS = 3;
  localparam int SECTION_KEYS = 9;
  localparam int KEYS = SECTION_KEYS + 6 * SECTIONS;
  localparam real PI = 3.14159265358979323846;
  localparam real PREWARP_MHZ = 264.0;

  // Parameter file contents
  string parameter_file;
  string corner;
  // The supply and temperature of the fit have no term in the model. They
  // are kept for the benches, which read them hierarchically.
  /* verilator lint_off UNUSEDSIGNAL */
  real temperature_c;
  real vdd_v;
  /* verilator lint_on UNUSEDSIGNAL */
  real iref_fit;
  real output_common_mode_v;
  real powerdown_output_v;
  real wake_ns;
  real cubic_fit_mhz;
  int fit_code[FITS];
  real k0[SECTIONS];
  real fit_f0_mhz[SECTIONS][FITS];
  real fit_q[SECTIONS][FITS];
  real fit_zero_mhz[SECTIONS][FITS];
  real fit_gain[SECTIONS][FITS];
  real cubic_in_phase[SECTIONS];
  real cubic_quadrature[SECTIONS];

  // Section values at the applied code and reference
  real f0_mhz[SECTIONS];
  real q[SECTIONS];
  real zero_mhz[SECTIONS];
  real gain[SECTIONS];
  logic [4:0] applied_code;
  real applied_iref;

  // Step coefficients at the applied code
  real warped_step_ns;
  real slope_carry[SECTIONS];
  real slope_drive[SECTIONS];
  real zero_time_ns[SECTIONS];
  real cube_time_ns[SECTIONS];

  // Section states
  real level[SECTIONS];
  real slope[SECTIONS];
  real drive[SECTIONS];
  real cube[SECTIONS];

  // Wake state
  bit awake;
  real release_ns;
  real common_mode_tau_ns;
  real signal_tau_ns;

  // Parser scratch
  real table_value[KEYS * FITS];
  bit seen[KEYS];
  string key_name[KEYS];
  string token[8];
  int token_count;

  function automatic bit is_finite(real value);
    return (($realtobits(value) >> 52) & 64'h7ff) != 64'h7ff;
  endfunction

  // Name every key of the file, section keys in the order of the file
  task automatic name_keys();
    string field[6];
    field = '{"k0", "f0_mhz", "q", "zero_mhz", "gain", "cubic"};
    key_name[0] = "corner";
    key_name[1] = "temperature_c";
    key_name[2] = "vdd_v";
    key_name[3] = "iref_a";
    key_name[4] = "codes";
    key_name[5] = "output_common_mode_v";
    key_name[6] = "powerdown_output_v";
    key_name[7] = "wake_ns";
    key_name[8] = "cubic_fit_mhz";
    for (int slot = SECTION_KEYS; slot < KEYS; slot++)
      key_name[slot] = $sformatf("section%0d_%s", (slot - SECTION_KEYS) / 6 + 1,
                                 field[(slot - SECTION_KEYS) % 6]);
  endtask

  function automatic int key_count(int slot);
    if (slot == 4) return FITS;
    if (slot < SECTION_KEYS) return 1;
    case ((slot - SECTION_KEYS) % 6)
      0: return 1;
      5: return 2;
      default: return FITS;
    endcase
  endfunction

  function automatic int find_slot(string key);
    for (int slot = 0; slot < KEYS; slot++)
      if (key == key_name[slot]) return slot;
    return -1;
  endfunction

  // Accept a plain decimal number with an optional exponent, nothing else
  function automatic bit is_number_text(string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      mantissa_digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic fail_parameters(input string message);
    $fatal(1, "model parameters %s: %s", parameter_file, message);
  endtask

  // Split a line on blanks into token[], counting past the array's end
  task automatic split_line(input string line);
    int start = -1;
    bit blank;
    token_count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      blank = i == line.len() || line[i] == " " || line[i] == "\t"
              || line[i] == "\n" || line[i] == 8'd13;
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        if (token_count < 8) token[token_count] = line.substr(start, i - 1);
        token_count++;
        start = -1;
      end
    end
  endtask

  task automatic read_parameters();
    int fd;
    string line;
    string text;
    int slot;
    real value;

    name_keys();
    fd = $fopen(parameter_file, "r");
    if (fd == 0) fail_parameters("cannot open the file");

    // Read each key and its values
    while ($fgets(line, fd) != 0) begin
      split_line(line);
      if (token_count == 0 || token[0][0] == "#") continue;
      slot = find_slot(token[0]);
      if (slot < 0) fail_parameters($sformatf("unknown key %s", token[0]));
      if (seen[slot]) fail_parameters($sformatf("key %s is given twice", token[0]));
      if (token_count - 1 != key_count(slot))
        fail_parameters($sformatf("key %s needs %0d values, found %0d",
                                  token[0], key_count(slot), token_count - 1));
      seen[slot] = 1;
      if (slot == 0) begin
        corner = token[1];
        continue;
      end
      for (int i = 0; i < key_count(slot); i++) begin
        text = token[i + 1];
        if (!is_number_text(text))
          fail_parameters($sformatf("key %s value '%s' is not a number", token[0], text));
        value = text.atoreal();
        if (!is_finite(value))
          fail_parameters($sformatf("key %s value '%s' is not finite", token[0], text));
        table_value[slot * FITS + i] = value;
      end
    end
    $fclose(fd);

    // Check that every key is there
    for (slot = 0; slot < KEYS; slot++)
      if (!seen[slot]) fail_parameters($sformatf("missing key %s", key_name[slot]));

    // Unpack the table
    temperature_c = table_value[1 * FITS];
    vdd_v = table_value[2 * FITS];
    iref_fit = table_value[3 * FITS];
    output_common_mode_v = table_value[5 * FITS];
    powerdown_output_v = table_value[6 * FITS];
    wake_ns = table_value[7 * FITS];
    cubic_fit_mhz = table_value[8 * FITS];
    for (int i = 0; i < FITS; i++) begin
      value = table_value[4 * FITS + i];
      if (value != $rtoi(value) || value < 0 || value > 31 || (i > 0 && value <= fit_code[i - 1]))
        fail_parameters("key codes needs three rising whole codes from 0 to 31");
      fit_code[i] = $rtoi(value);
    end
    for (int s = 0; s < SECTIONS; s++) begin
      slot = SECTION_KEYS + 6 * s;
      k0[s] = table_value[slot * FITS];
      cubic_in_phase[s] = table_value[(slot + 5) * FITS];
      cubic_quadrature[s] = table_value[(slot + 5) * FITS + 1];
      for (int i = 0; i < FITS; i++) begin
        fit_f0_mhz[s][i] = table_value[(slot + 1) * FITS + i];
        fit_q[s][i] = table_value[(slot + 2) * FITS + i];
        fit_zero_mhz[s][i] = table_value[(slot + 3) * FITS + i];
        fit_gain[s][i] = table_value[(slot + 4) * FITS + i];
      end
    end

    // Check the values a section cannot do without
    if (iref_fit <= 0) fail_parameters("key iref_a must be positive");
    if (wake_ns <= 0) fail_parameters("key wake_ns must be positive");
    if (cubic_fit_mhz <= 0) fail_parameters("key cubic_fit_mhz must be positive");
    for (int s = 0; s < SECTIONS; s++) begin
      slot = SECTION_KEYS + 6 * s;
      if (k0[s] <= 0) fail_parameters($sformatf("key %s must be positive", key_name[slot]));
      for (int i = 0; i < FITS; i++) begin
        if (fit_f0_mhz[s][i] <= 0)
          fail_parameters($sformatf("key %s must be positive", key_name[slot + 1]));
        if (fit_q[s][i] <= 0)
          fail_parameters($sformatf("key %s must be positive", key_name[slot + 2]));
        if ((fit_zero_mhz[s][i] == 0) != (fit_zero_mhz[s][0] == 0)
            || fit_zero_mhz[s][i] * fit_zero_mhz[s][0] < 0)
          fail_parameters($sformatf("key %s must hold one sign at every code, or 0 at every code",
                                    key_name[slot + 3]));
        if (fit_gain[s][i] == 0)
          fail_parameters($sformatf("key %s must not be 0", key_name[slot + 4]));
      end
    end
  endtask

  // Set every section from the unit current at this code and reference
  task automatic apply_bias();
    int low;
    real exponent;
    real unit_ratio;
    real fraction;

    if (!(iref > 0)) $fatal(1, "%m: iref must be positive while the filter is active (%g A)", iref);
    low = int'(code) <= fit_code[1] ? 0 : 1;
    fraction = real'(int'(code) - fit_code[low]) / (fit_code[low + 1] - fit_code[low]);
    for (int s = 0; s < SECTIONS; s++) begin
      exponent = $ln(fit_f0_mhz[s][low + 1] / fit_f0_mhz[s][low])
                 / $ln((k0[s] + fit_code[low + 1]) / (k0[s] + fit_code[low]));
      unit_ratio = iref / iref_fit * (k0[s] + code) / (k0[s] + fit_code[low]);
      f0_mhz[s] = fit_f0_mhz[s][low] * $pow(unit_ratio, exponent);
      q[s] = fit_q[s][low] + fraction * (fit_q[s][low + 1] - fit_q[s][low]);
      zero_mhz[s] = fit_zero_mhz[s][low] + fraction * (fit_zero_mhz[s][low + 1] - fit_zero_mhz[s][low]);
      gain[s] = fit_gain[s][low] + fraction * (fit_gain[s][low + 1] - fit_gain[s][low]);
    end
    set_steps();
    applied_code = code;
    applied_iref = iref;
  endtask

  // Set the wake time constants so that both limits are met at 98 % of
  // wake_ns, which leaves room for a reading taken on the step grid
  task automatic set_wake();
    real step_away = output_common_mode_v - powerdown_output_v;
    signal_tau_ns = 0.98 * wake_ns / $ln(1.0 / (1.0 - $pow(10.0, -0.5 / 20.0)));
    if (step_away > 0.01 || step_away < -0.01)
      common_mode_tau_ns = 0.98 * wake_ns / $ln((step_away < 0 ? -step_away : step_away) / 0.01);
    else
      common_mode_tau_ns = signal_tau_ns;
  endtask

  // Solve the trapezoidal rule once for a section's coefficients. With
  // level'' = w0^2 (v - level) - (w0 / Q) level' and the prewarped step h,
  //   slope[n+1] = (slope[n] (1 - d - k) + h/2 w0^2 (v[n] + v[n+1] - 2 level[n])) / (1 + d + k)
  //   level[n+1] = level[n] + h/2 (slope[n] + slope[n+1])
  // where d = h w0 / (2 Q) and k = (h w0 / 2)^2, and the output is level + slope / wz.
  // The quadrature cubic enters as cube_time d(u^3)/dt with cube_time = b / (3 w_fit).
  task automatic set_steps();
    real w0;
    real damping;
    real stiffness;
    for (int s = 0; s < SECTIONS; s++) begin
      w0 = 2.0 * PI * f0_mhz[s] * 1.0e-3;
      damping = warped_step_ns * w0 / (2.0 * q[s]);
      stiffness = (warped_step_ns * w0 / 2.0) ** 2;
      slope_carry[s] = (1.0 - damping - stiffness) / (1.0 + damping + stiffness);
      slope_drive[s] = warped_step_ns / 2.0 * w0 * w0 / (1.0 + damping + stiffness);
      zero_time_ns[s] = zero_mhz[s] != 0 ? 1.0 / (2.0 * PI * zero_mhz[s] * 1.0e-3) : 0.0;
      cube_time_ns[s] = cubic_quadrature[s] / (3.0 * 2.0 * PI * cubic_fit_mhz * 1.0e-3);
    end
  endtask

  // Clear the sections for power-down
  task automatic clear_sections();
    for (int s = 0; s < SECTIONS; s++) begin
      level[s] = 0;
      slope[s] = 0;
      drive[s] = 0;
      cube[s] = 0;
    end
  endtask

  initial begin : integrate
    real u;
    real v;
    real u_cubed;
    real cube_change;
    real next_slope;
    real since_ns;
    real common_mode;
    real difference;

    // Find the parameter file from this instance's own plusarg
    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, parameter_file))
      $fatal(1, "model parameters: plusarg +%s=<file> is not given", PARAMS_PLUSARG);
    read_parameters();
    set_wake();

    // Prewarp the step at the trim tone
    warped_step_ns = $tan(PI * PREWARP_MHZ * 1.0e-3 * STEP_NS) / (PI * PREWARP_MHZ * 1.0e-3);
    clear_sections();
    outp = powerdown_output_v;
    outn = powerdown_output_v;
    awake = 0;

    forever begin
      #(STEP_NS);
      if ($isunknown(pd) || $isunknown(code))
        $fatal(1, "%m: pd or code is unknown at %0.3f ns", $realtime);

      // Hold the outputs while powered down
      if (pd) begin
        clear_sections();
        awake = 0;
        outp = powerdown_output_v;
        outn = powerdown_output_v;
        continue;
      end
      if (!awake) begin
        awake = 1;
        release_ns = $realtime;
      end
      if (code !== applied_code || iref != applied_iref) apply_bias();

      // Run the three sections in cascade, each on u + a u^3 + cube_time d(u^3)/dt.
      // The rule only uses the sum of two neighbouring inputs, and for the
      // trapezoidal derivative that sum is 2 (u^3[n+1] - u^3[n]) / h, so the
      // term goes in as that difference: no derivative state is kept, which
      // would otherwise hold an undamped Nyquist mode. On the prewarped step the
      // term warps with frequency exactly as the section's poles do.
      u = inp - inn;
      for (int s = 0; s < SECTIONS; s++) begin
        u_cubed = u * u * u;
        v = gain[s] * (u + cubic_in_phase[s] * u_cubed);
        cube_change = gain[s] * cube_time_ns[s] * 2.0 / warped_step_ns * (u_cubed - cube[s]);
        next_slope = slope[s] * slope_carry[s]
                     + slope_drive[s] * (drive[s] + v + cube_change - 2.0 * level[s]);
        level[s] += warped_step_ns / 2.0 * (slope[s] + next_slope);
        slope[s] = next_slope;
        drive[s] = v;
        cube[s] = u_cubed;
        u = level[s] + slope[s] * zero_time_ns[s];
      end

      // Bring up the common mode and the signal path after release, skipping
      // the exponentials once they are far below double precision
      since_ns = $realtime - release_ns;
      if (since_ns < 50.0 * wake_ns) begin
        common_mode = output_common_mode_v
                      + (powerdown_output_v - output_common_mode_v) * $exp(-since_ns / common_mode_tau_ns);
        difference = u * (1.0 - $exp(-since_ns / signal_tau_ns));
      end else begin
        common_mode = output_common_mode_v;
        difference = u;
      end
      if (!is_finite(difference))
        $fatal(1, "%m: output is not finite at %0.3f ns", $realtime);
      outp = common_mode + difference / 2.0;
      outn = common_mode - difference / 2.0;
    end
  end

endmodule
