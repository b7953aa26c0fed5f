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
  input  real        iref,
  input  real        temperature,
  input  real        vdd
);

  localparam int SECTIONS = 3;
  localparam int FITS = 3;
  localparam int FIELDS = 4;
  localparam int CONDITIONS = 5;
  localparam int SECTION_KEYS = 9;
  localparam int KEYS_PER_SECTION = 2 + FIELDS * CONDITIONS;
  localparam int KEYS = SECTION_KEYS + KEYS_PER_SECTION * SECTIONS;
  localparam real PI = 3.14159265358979323846;
  localparam real PREWARP_MHZ = 264.0;
  localparam real KELVIN = 273.15;

  // Fit conditions: the middle temperature and supply, then each outer
  // temperature at the middle supply and each outer supply at the middle
  // temperature
  localparam int MIDDLE = 0;
  localparam int COLD = 1;
  localparam int HOT = 2;
  localparam int LOW = 3;
  localparam int HIGH = 4;

  // Parameter file contents
  string parameter_file;
  string corner;
  real fit_temperature_c[FITS];
  real fit_vdd_v[FITS];
  real iref_fit;
  real output_common_mode_v;
  real powerdown_output_v;
  real wake_ns;
  real cubic_fit_mhz;
  int fit_code[FITS];
  real k0[SECTIONS];
  real fit_f0_mhz[SECTIONS][CONDITIONS][FITS];
  real fit_q[SECTIONS][CONDITIONS][FITS];
  real fit_zero_mhz[SECTIONS][CONDITIONS][FITS];
  real fit_gain[SECTIONS][CONDITIONS][FITS];
  real cubic_in_phase[SECTIONS];
  real cubic_quadrature[SECTIONS];
  real fit_form[SECTIONS][FIELDS][CONDITIONS][FITS];

  // Section values at the applied code, reference, temperature and supply
  real f0_mhz[SECTIONS];
  real q[SECTIONS];
  real zero_mhz[SECTIONS];
  real gain[SECTIONS];
  logic [4:0] applied_code;
  real applied_iref;
  real applied_temperature;
  real applied_vdd;
  bit temperature_warned;
  bit vdd_warned;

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

  // Pin warnings, one for each stretch of an unknown pd, an unknown code
  // while active, or a missing reference, counted for the benches
  bit pd_unknown;
  bit code_unknown;
  bit reference_missing;
  int warnings = 0;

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
    string field[FIELDS];
    string condition[CONDITIONS];
    int offset;
    field = '{"f0_mhz", "q", "zero_mhz", "gain"};
    condition = '{"", "_cold", "_hot", "_low", "_high"};
    key_name[0] = "corner";
    key_name[1] = "temperatures_c";
    key_name[2] = "supplies_v";
    key_name[3] = "iref_a";
    key_name[4] = "codes";
    key_name[5] = "output_common_mode_v";
    key_name[6] = "powerdown_output_v";
    key_name[7] = "wake_ns";
    key_name[8] = "cubic_fit_mhz";
    for (int slot = SECTION_KEYS; slot < KEYS; slot++) begin
      offset = (slot - SECTION_KEYS) % KEYS_PER_SECTION;
      if (offset == 0)
        key_name[slot] = $sformatf("section%0d_k0", (slot - SECTION_KEYS) / KEYS_PER_SECTION + 1);
      else if (offset == KEYS_PER_SECTION - 1)
        key_name[slot] = $sformatf("section%0d_cubic", (slot - SECTION_KEYS) / KEYS_PER_SECTION + 1);
      else
        key_name[slot] = $sformatf("section%0d_%s%s", (slot - SECTION_KEYS) / KEYS_PER_SECTION + 1,
                                   field[(offset - 1) / CONDITIONS], condition[(offset - 1) % CONDITIONS]);
    end
  endtask

  function automatic int key_count(int slot);
    int offset = (slot - SECTION_KEYS) % KEYS_PER_SECTION;
    if (slot == 1 || slot == 2 || slot == 4) return FITS;
    if (slot < SECTION_KEYS || offset == 0) return 1;
    if (offset == KEYS_PER_SECTION - 1) return 2;
    return FITS;
  endfunction

  // Give the slot of a section's field at a condition
  function automatic int field_slot(int s, int field, int condition);
    return SECTION_KEYS + KEYS_PER_SECTION * s + 1 + CONDITIONS * field + condition;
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
    iref_fit = table_value[3 * FITS];
    output_common_mode_v = table_value[5 * FITS];
    powerdown_output_v = table_value[6 * FITS];
    wake_ns = table_value[7 * FITS];
    cubic_fit_mhz = table_value[8 * FITS];
    for (int i = 0; i < FITS; i++) begin
      fit_temperature_c[i] = table_value[1 * FITS + i];
      fit_vdd_v[i] = table_value[2 * FITS + i];
      if (i > 0 && fit_temperature_c[i] <= fit_temperature_c[i - 1])
        fail_parameters("key temperatures_c needs three rising temperatures");
      if (i > 0 && fit_vdd_v[i] <= fit_vdd_v[i - 1])
        fail_parameters("key supplies_v needs three rising supplies");
      value = table_value[4 * FITS + i];
      if (value != $rtoi(value) || value < 0 || value > 31 || (i > 0 && value <= fit_code[i - 1]))
        fail_parameters("key codes needs three rising whole codes from 0 to 31");
      fit_code[i] = $rtoi(value);
    end
    for (int s = 0; s < SECTIONS; s++) begin
      slot = SECTION_KEYS + KEYS_PER_SECTION * s;
      k0[s] = table_value[slot * FITS];
      cubic_in_phase[s] = table_value[(slot + KEYS_PER_SECTION - 1) * FITS];
      cubic_quadrature[s] = table_value[(slot + KEYS_PER_SECTION - 1) * FITS + 1];
      for (int c = 0; c < CONDITIONS; c++)
        for (int i = 0; i < FITS; i++) begin
          fit_f0_mhz[s][c][i] = table_value[field_slot(s, 0, c) * FITS + i];
          fit_q[s][c][i] = table_value[field_slot(s, 1, c) * FITS + i];
          fit_zero_mhz[s][c][i] = table_value[field_slot(s, 2, c) * FITS + i];
          fit_gain[s][c][i] = table_value[field_slot(s, 3, c) * FITS + i];
        end
    end

    // Check the values a section cannot do without
    if (fit_temperature_c[0] <= -KELVIN) fail_parameters("key temperatures_c must be above absolute zero");
    if (fit_vdd_v[0] <= 0) fail_parameters("key supplies_v must be positive");
    if (iref_fit <= 0) fail_parameters("key iref_a must be positive");
    if (wake_ns <= 0) fail_parameters("key wake_ns must be positive");
    if (cubic_fit_mhz <= 0) fail_parameters("key cubic_fit_mhz must be positive");
    for (int s = 0; s < SECTIONS; s++) begin
      slot = SECTION_KEYS + KEYS_PER_SECTION * s;
      if (k0[s] <= 0) fail_parameters($sformatf("key %s must be positive", key_name[slot]));
      for (int c = 0; c < CONDITIONS; c++)
        for (int i = 0; i < FITS; i++) begin
          if (fit_f0_mhz[s][c][i] <= 0)
            fail_parameters($sformatf("key %s must be positive", key_name[field_slot(s, 0, c)]));
          if (fit_q[s][c][i] <= 0)
            fail_parameters($sformatf("key %s must be positive", key_name[field_slot(s, 1, c)]));
          if ((fit_zero_mhz[s][c][i] == 0) != (fit_zero_mhz[s][0][0] == 0)
              || fit_zero_mhz[s][c][i] * fit_zero_mhz[s][0][0] < 0)
            fail_parameters($sformatf("key %s must hold one sign at every code and condition, or 0 at all",
                                      key_name[field_slot(s, 2, c)]));
          if (fit_gain[s][c][i] == 0)
            fail_parameters($sformatf("key %s must not be 0", key_name[field_slot(s, 3, c)]));

          // Keep f0 as its log and the zero as its time constant, 0 where there is none
          fit_form[s][0][c][i] = $ln(fit_f0_mhz[s][c][i]);
          fit_form[s][1][c][i] = fit_q[s][c][i];
          fit_form[s][2][c][i] = fit_zero_mhz[s][c][i] != 0 ? 1.0 / fit_zero_mhz[s][c][i] : 0.0;
          fit_form[s][3][c][i] = fit_gain[s][c][i];
        end
    end
  endtask

  // Give the current of the PTAT reference the parameters were fitted on
  function automatic real ptat_current(real temperature_c);
    return iref_fit * (temperature_c + KELVIN) / (fit_temperature_c[1] + KELVIN);
  endfunction

  // Pass a parabola through three points and read it at x
  function automatic real parabola(real x, real x0, real x1, real x2, real y0, real y1, real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
           + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
           + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Set every section from the unit current at this code, reference,
  // temperature and supply. The unit current scales with iref against the
  // PTAT current at this temperature, and every value follows a parabola
  // in the log of the unit current through the three fitted codes.
  task automatic apply_bias();
    real temperature_c;
    real vdd_v;
    real middle;
    real unit_log;
    real code_log[FITS];
    real value[FITS];
    real result;

    if (!is_finite(temperature) || !is_finite(vdd))
      $fatal(1, "%m: temperature %g C or vdd %g V is not finite", temperature, vdd);

    // Hold a temperature or supply beyond its fitted span at the span's end, warning once
    temperature_c = temperature < fit_temperature_c[0] ? fit_temperature_c[0]
                    : temperature > fit_temperature_c[FITS - 1] ? fit_temperature_c[FITS - 1] : temperature;
    vdd_v = vdd < fit_vdd_v[0] ? fit_vdd_v[0] : vdd > fit_vdd_v[FITS - 1] ? fit_vdd_v[FITS - 1] : vdd;
    if (temperature_c != temperature && !temperature_warned) begin
      $display("warning: %m: temperature %g C is outside the fitted span %g to %g C, held at the nearer end",
               temperature, fit_temperature_c[0], fit_temperature_c[FITS - 1]);
      temperature_warned = 1;
    end
    if (vdd_v != vdd && !vdd_warned) begin
      $display("warning: %m: vdd %g V is outside the fitted span %g to %g V, held at the nearer end",
               vdd, fit_vdd_v[0], fit_vdd_v[FITS - 1]);
      vdd_warned = 1;
    end

    for (int s = 0; s < SECTIONS; s++) begin
      unit_log = $ln((k0[s] + code) * iref / ptat_current(temperature));
      for (int i = 0; i < FITS; i++) code_log[i] = $ln(k0[s] + fit_code[i]);
      for (int field = 0; field < FIELDS; field++) begin

        // Add the temperature and supply changes, which were fitted apart
        for (int i = 0; i < FITS; i++) begin
          middle = fit_form[s][field][MIDDLE][i];
          value[i] = parabola(temperature_c, fit_temperature_c[0], fit_temperature_c[1], fit_temperature_c[2],
                              fit_form[s][field][COLD][i], middle, fit_form[s][field][HOT][i])
                     + parabola(vdd_v, fit_vdd_v[0], fit_vdd_v[1], fit_vdd_v[2],
                                fit_form[s][field][LOW][i], middle, fit_form[s][field][HIGH][i])
                     - middle;
        end
        result = parabola(unit_log, code_log[0], code_log[1], code_log[2], value[0], value[1], value[2]);
        case (field)
          0: f0_mhz[s] = $exp(result);
          1: q[s] = result;
          2: zero_mhz[s] = result != 0 ? 1.0 / result : 0.0;
          default: gain[s] = result;
        endcase
      end
    end
    set_steps();
    applied_code = code;
    applied_iref = iref;
    applied_temperature = temperature;
    applied_vdd = vdd;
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

  string instance_path;
  initial instance_path = $sformatf("%m");

  function automatic void warn(string message);
    warnings++;
    $display("warning: %s: %s at %0.3f ns", instance_path, message, $realtime);
  endfunction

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

      // Warn once when a pin enters a state the filter cannot run in
      if ($isunknown(pd) && !pd_unknown) warn("pd is unknown, the filter is held powered down");
      pd_unknown = $isunknown(pd);
      if (pd === 1'b0 && $isunknown(code) && !code_unknown)
        warn("code is unknown while active, the filter is held powered down");
      code_unknown = pd === 1'b0 && $isunknown(code);
      if (pd === 1'b0 && !code_unknown && !(iref > 0) && !reference_missing)
        warn($sformatf("iref is %g A, the filter gives no output until it returns", iref));
      reference_missing = pd === 1'b0 && !code_unknown && !(iref > 0);

      // Hold the outputs while powered down or without bias
      // The code is not read here, so it may be anything while pd is high.
      if (pd !== 1'b0 || code_unknown || reference_missing) begin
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
      if (code !== applied_code || iref != applied_iref || temperature != applied_temperature
          || vdd != applied_vdd)
        apply_bias();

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
