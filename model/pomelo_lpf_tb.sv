// Pomelo model self-checking bench
`include "model/pomelo_measure.svh"
`include "model/pomelo_tester.svh"

`timescale 1ns / 1ps

module pomelo_lpf_tb;

  import pomelo_measure::*;

  localparam real SMALL_VPP = 0.02;
  localparam real WAKE_TONE_MHZ = 50.0;
  localparam real BANDWIDTH_TOLERANCE = 0.002;
  localparam real CUBIC_VPP = 0.1;
  localparam real HD3_TOLERANCE_DB = 0.2;
  localparam real HD3_TOLERANCE_RAD = 0.02;

  real inp, inn, outp, outn, iref, temperature, vdd;
  logic [4:0] code;
  logic pd;

  pomelo_lpf #(.PARAMS_PLUSARG("model_params")) filter (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd), .iref(iref),
    .temperature(temperature), .vdd(vdd)
  );
  pomelo_tester tester (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd)
  );

  `include "model/pomelo_check.svh"
  int bench_not_finite = 0;


  // Compute the exact magnitude of the three biquads at a fitted code and condition
  function automatic real exact_gain(real freq_mhz, logic [2:0] condition, logic [1:0] fit);
    real total = 1.0;
    real x;
    real magnitude;
    for (int s = 0; s < 3; s++) begin
      x = freq_mhz / filter.fit_f0_mhz[s][condition][fit];
      magnitude = filter.fit_gain[s][condition][fit]
                  / $sqrt((1.0 - x * x) ** 2 + (x / filter.fit_q[s][condition][fit]) ** 2);
      if (filter.fit_zero_mhz[s][condition][fit] != 0)
        magnitude *= $sqrt(1.0 + (freq_mhz / filter.fit_zero_mhz[s][condition][fit]) ** 2);
      total *= magnitude;
    end
    return total;
  endfunction

  function automatic real exact_bandwidth(logic [2:0] condition, logic [1:0] fit);
    real reference = exact_gain(10.0, condition, fit);
    real low = 100.0;
    real high = 1000.0;
    real probe;
    repeat (60) begin
      probe = (low + high) / 2.0;
      if (drop_db(reference, exact_gain(probe, condition, fit)) > 3.0) high = probe;
      else low = probe;
    end
    return (low + high) / 2.0;
  endfunction

  // Move the model to a temperature and supply on the PTAT reference
  task automatic set_condition(input real temperature_c, input real vdd_v);
    temperature = temperature_c;
    vdd = vdd_v;
    iref = filter.ptat_current(temperature_c);
    tester.wait_ns(1.0);
  endtask

  function automatic real relative_error(real value, real expected);
    return value > expected ? (value - expected) / expected : (expected - value) / expected;
  endfunction

  // Copy a stretch of samples for a tone reading
  function automatic real window_amplitude(real samples[], int first, int count, real freq_mhz);
    real window[];
    window = new[count];
    for (int k = 0; k < count; k++) window[k] = samples[first + k];
    return tone_amplitude(window, tester.STEP_NS, freq_mhz);
  endfunction

  task automatic check_dc_gain();
    real output_dc;
    real expected = 1.0;
    tester.set_code(5'(filter.fit_code[1]));
    tester.measure_dc(1.0e-3, 400.0, output_dc);
    for (int s = 0; s < 3; s++) expected *= filter.fit_gain[s][0][1];
    check("dc gain", relative_error(output_dc / 1.0e-3, expected) < 1.0e-3,
          $sformatf("%0.5f against %0.5f, the product of the section gains at code %0d",
                    output_dc / 1.0e-3, expected, filter.fit_code[1]));
  endtask

  // Lower the reference by a fifth and expect every f0 to fall
  task automatic check_reference();
    real nominal_mhz[3];
    int risen = 0;
    tester.set_code(5'(filter.fit_code[1]));
    tester.wait_ns(1.0);
    for (int s = 0; s < 3; s++) nominal_mhz[s] = filter.f0_mhz[s];
    iref = 0.8 * filter.ptat_current(temperature);
    tester.wait_ns(1.0);
    for (int s = 0; s < 3; s++)
      if (filter.f0_mhz[s] >= 0.98 * nominal_mhz[s]) risen++;
    check("every f0 falls by 2 % or more with the reference at 0.8 of its PTAT current", risen == 0,
          $sformatf("f0 %0.2f, %0.2f and %0.2f MHz against %0.2f, %0.2f and %0.2f MHz", filter.f0_mhz[0],
                    filter.f0_mhz[1], filter.f0_mhz[2], nominal_mhz[0], nominal_mhz[1], nominal_mhz[2]));
    iref = filter.ptat_current(temperature);
    tester.wait_ns(1.0);
  endtask

  // Hold a temperature beyond the fitted span at the span's end, with one warning
  task automatic check_span();
    real hot_mhz[3];
    int moved = 0;
    tester.set_code(5'(filter.fit_code[1]));
    set_condition(filter.fit_temperature_c[2], filter.fit_vdd_v[1]);
    for (int s = 0; s < 3; s++) hot_mhz[s] = filter.f0_mhz[s];
    set_condition(filter.fit_temperature_c[2] + 40.0, filter.fit_vdd_v[1]);
    for (int s = 0; s < 3; s++)
      if (relative_error(filter.f0_mhz[s], hot_mhz[s]) > 1.0e-12) moved++;
    check("a temperature beyond the fitted span is held at its end", moved == 0 && filter.temperature_warned,
          $sformatf("%0d sections moved, warned %0d", moved, filter.temperature_warned));
    set_condition(filter.fit_temperature_c[1], filter.fit_vdd_v[1]);
  endtask

  // Compare the bandwidth with the exact biquads at every fitted code at the
  // middle condition, and at the middle code at the outer temperatures and supplies
  task automatic check_bandwidth_exact();
    real model_mhz;
    real exact_mhz;
    real temperatures_c[5];
    real supplies_v[5];
    string names[5];
    temperatures_c = '{filter.fit_temperature_c[1], filter.fit_temperature_c[0], filter.fit_temperature_c[2],
                       filter.fit_temperature_c[1], filter.fit_temperature_c[1]};
    supplies_v = '{filter.fit_vdd_v[1], filter.fit_vdd_v[1], filter.fit_vdd_v[1], filter.fit_vdd_v[0],
                   filter.fit_vdd_v[2]};
    names = '{"middle", "cold", "hot", "low", "high"};
    for (int condition = 0; condition < 5; condition++)
      for (int fit = 0; fit < 3; fit++) begin
        if (condition != 0 && fit != 1) continue;
        set_condition(temperatures_c[condition], supplies_v[condition]);
        tester.set_code(5'(filter.fit_code[fit]));
        tester.find_bandwidth(150.0, 600.0, model_mhz);
        exact_mhz = exact_bandwidth(3'(condition), 2'(fit));
        check($sformatf("bandwidth at code %0d, %s, against the exact biquads", filter.fit_code[fit],
                        names[condition]),
              is_finite(model_mhz) && relative_error(model_mhz, exact_mhz) < BANDWIDTH_TOLERANCE,
              $sformatf("model %0.3f MHz, exact %0.3f MHz, %0.3f %%", model_mhz, exact_mhz,
                        100.0 * relative_error(model_mhz, exact_mhz)));
      end
    set_condition(filter.fit_temperature_c[1], filter.fit_vdd_v[1]);
  endtask

  // Bracket each code's edge from the code below, so a fall misses the bracket
  task automatic check_monotonic();
    real previous_mhz = 0;
    real bandwidth_mhz;
    int falls = 0;
    for (int c = 0; c < 32; c++) begin
      tester.set_code(5'(c));
      if (c == 0) tester.find_bandwidth(150.0, 600.0, bandwidth_mhz);
      else tester.find_bandwidth(previous_mhz, previous_mhz + 40.0, bandwidth_mhz);
      if (!is_finite(bandwidth_mhz) || bandwidth_mhz <= previous_mhz) falls++;
      $display("  code %2d: %0.2f MHz", c, bandwidth_mhz);
      previous_mhz = bandwidth_mhz;
    end
    check("bandwidth rises over all 32 codes", falls == 0, $sformatf("%0d codes not above the one below", falls));
  endtask

  // Give a section's response at the applied code, in magnitude and phase
  function automatic real section_magnitude(logic [1:0] s, real freq_mhz);
    real x = freq_mhz / filter.f0_mhz[s];
    real magnitude = (filter.gain[s] < 0 ? -filter.gain[s] : filter.gain[s])
                     / $sqrt((1.0 - x * x) ** 2 + (x / filter.q[s]) ** 2);
    if (filter.zero_mhz[s] != 0) magnitude *= $sqrt(1.0 + (freq_mhz / filter.zero_mhz[s]) ** 2);
    return magnitude;
  endfunction

  function automatic real section_phase(logic [1:0] s, real freq_mhz);
    real x = freq_mhz / filter.f0_mhz[s];
    real phase = (filter.gain[s] < 0 ? PI : 0.0) - $atan2(x / filter.q[s], 1.0 - x * x);
    if (filter.zero_mhz[s] != 0) phase += $atan2(freq_mhz / filter.zero_mhz[s], 1.0);
    return phase;
  endfunction

  // Predict the output HD3 to first order in the cubics: each section's
  // harmonic (a + j b f / f_fit) U^3 / 4 of its input U, carried to the
  // output by the sections from it on, taken against the output's U^3
  task automatic predict_hd3(input real freq_mhz, input real vpp, output real dbc, output real phase);
    real real_sum = 0;
    real imaginary_sum = 0;
    real magnitude;
    real angle;
    real fundamental = vpp / 2.0;
    real quadrature;
    for (int s = 0; s < 3; s++) begin
      quadrature = filter.cubic_quadrature[s] * freq_mhz / filter.cubic_fit_mhz;
      magnitude = $sqrt(filter.cubic_in_phase[s] ** 2 + quadrature ** 2) / 4.0;
      angle = $atan2(quadrature, filter.cubic_in_phase[s]);
      for (int k = s; k < 3; k++) begin
        magnitude *= section_magnitude(2'(k), 3.0 * freq_mhz) / section_magnitude(2'(k), freq_mhz) ** 3;
        angle += section_phase(2'(k), 3.0 * freq_mhz) - 3.0 * section_phase(2'(k), freq_mhz);
      end
      real_sum += magnitude * $cos(angle);
      imaginary_sum += magnitude * $sin(angle);
      fundamental *= section_magnitude(2'(s), freq_mhz);
    end
    dbc = 20.0 * $log10($sqrt(real_sum ** 2 + imaginary_sum ** 2) * fundamental ** 2);
    phase = $atan2(imaginary_sum, real_sum);
  endtask

  // Compare the output harmonic of a small tone with the prediction, at the
  // fit frequency and below it, where the quadrature part is smaller
  task automatic check_cubic_harmonic();
    real tones_mhz[2];
    real samples[];
    real dbc;
    real phase;
    real expected_dbc;
    real expected_phase;
    real phase_error;
    tones_mhz = '{filter.cubic_fit_mhz, filter.cubic_fit_mhz / 2.0};
    tester.set_code(5'(filter.fit_code[1]));
    tester.wait_ns(1.0);
    foreach (tones_mhz[i]) begin
      tester.run_tone(tones_mhz[i], CUBIC_VPP, 100.0, 40.0, samples);
      dbc = hd3_dbc(samples, tester.STEP_NS, tones_mhz[i]);
      phase = hd3_phase(samples, tester.STEP_NS, tones_mhz[i]);
      predict_hd3(tones_mhz[i], CUBIC_VPP, expected_dbc, expected_phase);
      phase_error = phase - expected_phase;
      phase_error -= 2.0 * PI * $floor(phase_error / (2.0 * PI) + 0.5);
      check($sformatf("output HD3 at %0.0f MHz, %0.0f mVpp, against the cubics",
                      tones_mhz[i], 1.0e3 * CUBIC_VPP),
            is_finite(dbc) && is_finite(phase) && dbc - expected_dbc < HD3_TOLERANCE_DB
            && expected_dbc - dbc < HD3_TOLERANCE_DB
            && phase_error < HD3_TOLERANCE_RAD && -phase_error < HD3_TOLERANCE_RAD,
            $sformatf("%0.2f dBc at %0.3f rad, predicted %0.2f dBc at %0.3f rad",
                      dbc, phase, expected_dbc, expected_phase));
    end
  endtask

  task automatic check_powerdown();
    real samples[];
    int off_level = 0;
    tester.power_down();
    fork
      tester.run_tone(WAKE_TONE_MHZ, 0.5, 0.0, 100.0, samples);
      repeat (2000) begin
        @(tester.tick);
        if (outp != filter.powerdown_output_v || outn != filter.powerdown_output_v) off_level++;
        if (!is_finite(outp) || !is_finite(outn)) bench_not_finite++;
      end
    join
    check("outputs at powerdown_output_v in power-down", off_level == 0,
          $sformatf("%0d of 2000 samples off %0.3f V under a 500 mVpp tone", off_level,
                    filter.powerdown_output_v));
  endtask

  // Release pd under a small 50 MHz tone and time the common mode and the tone
  task automatic check_wake();
    real samples[];
    real difference[];
    real common_mode[];
    real release_ns;
    real first_ns;
    real final_amplitude;
    real final_common_mode;
    int count = $rtoi($ceil(4.0 * filter.wake_ns / tester.STEP_NS));
    int period = $rtoi(1.0e3 / WAKE_TONE_MHZ / tester.STEP_NS + 0.5);
    int at_wake;
    int early;
    real last_out_ns;
    real wake_drop;
    real early_drop;

    tester.set_code(5'(filter.fit_code[1]));
    tester.power_down();
    difference = new[count];
    common_mode = new[count];
    fork
      tester.run_tone(WAKE_TONE_MHZ, SMALL_VPP, 0.0, 4.0 * filter.wake_ns + 1.0, samples);
      begin
        @(tester.tick);
        tester.power_up(0.0);
        first_ns = $realtime;
        for (int k = 0; k < count; k++) begin
          @(tester.tick);
          difference[k] = outp - outn;
          common_mode[k] = (outp + outn) / 2.0;
          if (!is_finite(outp) || !is_finite(outn)) bench_not_finite++;
        end
      end
    join
    release_ns = filter.release_ns;

    // Take the final values from the last period of the record
    final_amplitude = window_amplitude(difference, count - period, period, WAKE_TONE_MHZ);
    final_common_mode = common_mode[count - 1];
    last_out_ns = release_ns;
    for (int k = 0; k < count; k++)
      if (common_mode[k] - final_common_mode > 0.01 || final_common_mode - common_mode[k] > 0.01)
        last_out_ns = first_ns + (k + 1) * tester.STEP_NS - tester.STEP_NS / 2.0;
    check("common mode within 10 mV by wake_ns, not before 0.8 wake_ns",
          last_out_ns - release_ns <= filter.wake_ns && last_out_ns - release_ns >= 0.8 * filter.wake_ns,
          $sformatf("last step outside at %0.2f ns after release, wake_ns %0.1f ns",
                    last_out_ns - release_ns, filter.wake_ns));

    // Read the tone over one period centred on wake_ns and on 0.8 wake_ns
    at_wake = $rtoi((release_ns + filter.wake_ns - first_ns) / tester.STEP_NS) - period / 2;
    early = $rtoi((release_ns + 0.8 * filter.wake_ns - first_ns) / tester.STEP_NS) - period / 2;
    wake_drop = drop_db(final_amplitude, window_amplitude(difference, at_wake, period, WAKE_TONE_MHZ));
    early_drop = drop_db(final_amplitude, window_amplitude(difference, early, period, WAKE_TONE_MHZ));
    check("tone within 0.5 dB at wake_ns", is_finite(wake_drop) && wake_drop < 0.5 && wake_drop > -0.5,
          $sformatf("%0.3f dB below its final amplitude", wake_drop));
    check("tone not within 0.5 dB at 0.8 wake_ns", is_finite(early_drop) && early_drop > 0.5,
          $sformatf("%0.3f dB below its final amplitude", early_drop));
    check("common mode settles at output_common_mode_v",
          relative_error(final_common_mode, filter.output_common_mode_v) < 1.0e-6,
          $sformatf("%0.4f V", final_common_mode));
  endtask

  // Count the samples at the power-down level over a stretch of steps
  task automatic count_held(input int steps, output int held);
    held = 0;
    repeat (steps) begin
      @(tester.tick);
      if (outp == filter.powerdown_output_v && outn == filter.powerdown_output_v) held++;
      if (!is_finite(outp) || !is_finite(outn)) bench_not_finite++;
    end
  endtask

  // Hold a state for a stretch under a tone and count the held samples and warnings
  task automatic hold_under_tone(input int steps, output int held, output int warned);
    real samples[];
    int warnings_before = filter.warnings;
    fork
      tester.run_tone(WAKE_TONE_MHZ, 0.5, 0.0, steps * tester.STEP_NS, samples);
      count_held(steps, held);
    join
    warned = filter.warnings - warnings_before;
  endtask

  // Check that the filter passes a tone again once its pins are good
  task automatic check_recovery(input string prefix, input string name);
    real samples[];
    real amplitude;
    tester.wait_ns(4.0 * filter.wake_ns);
    tester.run_tone(WAKE_TONE_MHZ, SMALL_VPP, 20.0, 40.0, samples);
    amplitude = tone_amplitude(samples, tester.STEP_NS, WAKE_TONE_MHZ);
    check($sformatf("%stone passes again after %s", prefix, name), is_finite(amplitude) && amplitude > SMALL_VPP / 4.0,
          $sformatf("%0.2f mV peak", 1.0e3 * amplitude));
  endtask

  // Take the reference away while active, as a chip simulation can
  task automatic check_reference_loss();
    int held;
    int warned;
    tester.set_code(5'(filter.fit_code[1]));
    tester.power_up(4.0 * filter.wake_ns);

    // Run the reference at zero, then not a number, for 2 ns each while active
    for (int i = 0; i < 2; i++) begin
      string state = "at 0";
      iref = 0.0;
      if (i == 1) begin
        state = "not a number";
        iref = not_a_number();
      end
      hold_under_tone(40, held, warned);
      iref = filter.iref_fit;
      check($sformatf("iref %s for 2 ns gives no output and one warning", state),
            held == 40 && warned == 1, $sformatf("%0d of 40 samples held, %0d warnings", held, warned));
      check_recovery("", {"iref ", state});
    end
  endtask

  // Drive pd and code unknown. Unknown values only exist in a four-state
  // simulator, so these checks are skipped in Verilator, and they run after
  // the sample count so that both simulators print the same lines before them.
  task automatic check_unknown_pins();
    localparam logic UNKNOWN = 1'bx;
    localparam int HOLD_STEPS = 400;
    int held;
    int warned;
    bit four_state;

    // Find whether the code pins can hold an unknown value
    tester.set_code(5'bx);
    four_state = $isunknown(code);
    tester.set_code(5'(filter.fit_code[1]));
    if (!four_state) begin
      $display("skip: four-state: unknown pd and code need a four-state simulator");
      return;
    end

    // Leave code unknown in power-down, then release with a good code
    tester.power_down();
    tester.set_code(5'bx);
    hold_under_tone(HOLD_STEPS, held, warned);
    check("four-state: code unknown in power-down is ignored", held == HOLD_STEPS && warned == 0,
          $sformatf("%0d of %0d samples held, %0d warnings", held, HOLD_STEPS, warned));
    tester.set_code(5'(filter.fit_code[1]));
    tester.set_pd(1'b0);
    check_recovery("four-state: ", "release with a good code");

    // Make pd unknown
    tester.set_pd(UNKNOWN);
    hold_under_tone(HOLD_STEPS, held, warned);
    check("four-state: pd unknown acts as power-down with one warning", held == HOLD_STEPS && warned == 1,
          $sformatf("%0d of %0d samples held, %0d warnings", held, HOLD_STEPS, warned));
    tester.set_pd(1'b0);
    check_recovery("four-state: ", "pd unknown");

    // Make one code bit unknown while active
    tester.set_code(5'(filter.fit_code[1]) ^ 5'b0000x);
    hold_under_tone(HOLD_STEPS, held, warned);
    check("four-state: code unknown while active gives no output and one warning",
          held == HOLD_STEPS && warned == 1,
          $sformatf("%0d of %0d samples held, %0d warnings", held, HOLD_STEPS, warned));
    tester.set_code(5'(filter.fit_code[1]));
    check_recovery("four-state: ", "code unknown");
  endtask

  initial begin
    // Let the model read its file first
    #1;
    temperature = filter.fit_temperature_c[1];
    vdd = filter.fit_vdd_v[1];
    iref = filter.ptat_current(temperature);
    $display("model bench on %s, corner %s", filter.parameter_file, filter.corner);
    tester.power_up(4.0 * filter.wake_ns);

    check_dc_gain();
    check_reference();
    check_span();
    check_bandwidth_exact();
    check_monotonic();
    check_cubic_harmonic();
    check_powerdown();
    check_wake();
    check_reference_loss();
    check("outputs finite in every sample",
          tester.samples_taken > 0 && tester.samples_not_finite + bench_not_finite == 0,
          $sformatf("%0d of %0d tester samples and %0d bench samples not finite",
                    tester.samples_not_finite, tester.samples_taken, bench_not_finite));
    check_unknown_pins();

    $display("model bench: %0d checks passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "model bench: %0d checks failed", failed);
    $finish;
  end

endmodule
