// Pomelo model trim bench
`include "model/pomelo_measure.svh"
`include "model/pomelo_tester.svh"

`timescale 1ns / 1ps

module pomelo_trim_tb;

  import pomelo_measure::*;

  localparam real TRIM_MHZ = 264.0;
  localparam real HD3_MHZ = 250.0;
  localparam real HD3_VPP = 0.5;
  // Code 0 reads near 150 MHz at ss, so the bracket starts well below it
  localparam real SEARCH_LOW_MHZ = 100.0;
  localparam real SEARCH_HIGH_MHZ = 600.0;

  real inp, inn, outp, outn, iref, temperature, vdd;
  logic [4:0] code;
  logic pd;
  real run_temperature;
  real run_vdd;

  pomelo_lpf #(.PARAMS_PLUSARG("model_params")) filter (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd), .iref(iref),
    .temperature(temperature), .vdd(vdd)
  );
  pomelo_tester tester (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd)
  );

  task automatic check_finite(input string name, input real value);
    if (!is_finite(value)) $fatal(1, "trim bench: %s is not a finite number", name);
  endtask

  // Move the model to a temperature and supply on the PTAT reference
  task automatic set_condition(input real temperature_c, input real vdd_v);
    temperature = temperature_c;
    vdd = vdd_v;
    iref = filter.ptat_current(temperature_c);
  endtask

  // Measure the bandwidth at a code, temperature and supply, and print it as a point
  task automatic measure_point(input string name, input int at_code, input real temperature_c,
                               input real vdd_v);
    real bandwidth_mhz;
    set_condition(temperature_c, vdd_v);
    tester.set_code(5'(at_code));
    tester.find_bandwidth(SEARCH_LOW_MHZ, SEARCH_HIGH_MHZ, bandwidth_mhz);
    if (!is_finite(bandwidth_mhz))
      $fatal(1, "trim bench: no -3 dB bandwidth between %0.0f and %0.0f MHz at code %0d, %g C, %g V",
             SEARCH_LOW_MHZ, SEARCH_HIGH_MHZ, at_code, temperature_c, vdd_v);
    $display("model point %s code %0d temperature %g vdd %g bw_mhz %0.3f", name, at_code, temperature_c,
             vdd_v, bandwidth_mhz);
  endtask

  initial begin : trim
    real drop;
    real next_drop;
    int chosen;
    int trial;
    real hd3;
    int off_fit_codes[4];

    // Let the model read its file first
    #1;
    if (!$value$plusargs("run_temperature=%f", run_temperature)) run_temperature = filter.fit_temperature_c[1];
    if (!$value$plusargs("run_vdd=%f", run_vdd)) run_vdd = filter.fit_vdd_v[1];

    // Search the code at the middle temperature and supply
    set_condition(filter.fit_temperature_c[1], filter.fit_vdd_v[1]);
    $display("trim search at %s, %0.2f V, %0.1f C, reference %0.3f uA", filter.corner, vdd, temperature,
             iref * 1.0e6);
    tester.power_up(4.0 * filter.wake_ns);
    chosen = 0;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      trial = chosen | weight;
      tester.set_code(5'(trial));
      tester.measure_drop(TRIM_MHZ, drop);
      check_finite("the drop at 264 MHz", drop);
      if (keep_bit(drop)) begin
        chosen = trial;
        $display("  code %2d: %0.3f dB at %0.0f MHz, bit %0d kept", trial, drop, TRIM_MHZ, weight);
      end else begin
        $display("  code %2d: %0.3f dB at %0.0f MHz, bit %0d cleared", trial, drop, TRIM_MHZ, weight);
      end
    end

    // Warn when the bits alone end on a rail, whatever the last step keeps
    if (chosen == 0 || chosen == 31)
      $display("warning: trim search ended on code %0d, a rail of the DAC", chosen);

    // Keep the nearer of c and c + 1
    if (chosen < 31) begin
      tester.set_code(5'(chosen));
      tester.measure_drop(TRIM_MHZ, drop);
      tester.set_code(5'(chosen + 1));
      tester.measure_drop(TRIM_MHZ, next_drop);
      check_finite("the drop at 264 MHz", drop);
      check_finite("the drop at 264 MHz", next_drop);
      $display("  code %2d: %0.3f dB, code %2d: %0.3f dB", chosen, drop, chosen + 1, next_drop);
      chosen = nearer_code(chosen, drop, next_drop);
      $display("  kept code %0d", chosen);
    end

    // Hold the code at the four crossings of the outer temperatures and supplies
    measure_point("cold_low", chosen, filter.fit_temperature_c[0], filter.fit_vdd_v[0]);
    measure_point("cold_high", chosen, filter.fit_temperature_c[0], filter.fit_vdd_v[2]);
    measure_point("hot_low", chosen, filter.fit_temperature_c[2], filter.fit_vdd_v[0]);
    measure_point("hot_high", chosen, filter.fit_temperature_c[2], filter.fit_vdd_v[2]);

    // Measure codes off the fit, at both rails and between the fitted codes, at
    // the middle temperature and supply
    off_fit_codes = '{0, 9, 25, 31};
    foreach (off_fit_codes[i])
      measure_point($sformatf("code%0d", off_fit_codes[i]), off_fit_codes[i], filter.fit_temperature_c[1],
                    filter.fit_vdd_v[1]);

    // Read HD3 at the held code at the corner's own temperature and supply
    set_condition(run_temperature, run_vdd);
    tester.set_code(5'(chosen));
    $display("held code %0d at %s, %0.2f V, %0.1f C", chosen, filter.corner, vdd, temperature);
    tester.measure_hd3(HD3_MHZ, HD3_VPP, hd3);
    check_finite("HD3 at 250 MHz", hd3);
    if (tester.samples_not_finite != 0)
      $fatal(1, "trim bench: the model's outputs were not finite in %0d samples", tester.samples_not_finite);

    // Print the results
    $display("model_code = %0d", chosen);
    $display("model_hd3_250_dbc = %0.1f", hd3);
    $display("trim bench done at %0.0f ns of simulated time", $realtime);
    $finish;
  end

endmodule
