// Pomelo model trim bench
`include "model/pomelo_measure.svh"
`include "model/pomelo_tester.svh"

`timescale 1ns / 1ps

module pomelo_trim_tb;

  import pomelo_measure::*;

  localparam real TRIM_MHZ = 264.0;
  localparam real HD3_MHZ = 250.0;
  localparam real HD3_VPP = 0.5;
  localparam real SEARCH_LOW_MHZ = 150.0;
  localparam real SEARCH_HIGH_MHZ = 600.0;

  real trim_inp, trim_inn, trim_outp, trim_outn, trim_iref;
  logic [4:0] trim_code;
  logic trim_pd;
  real run_inp, run_inn, run_outp, run_outn, run_iref;
  logic [4:0] run_code;
  logic run_pd;

  pomelo_lpf #(.PARAMS_PLUSARG("trim_params")) trim_filter (
    .inp(trim_inp), .inn(trim_inn), .outp(trim_outp), .outn(trim_outn),
    .code(trim_code), .pd(trim_pd), .iref(trim_iref)
  );
  pomelo_tester trim_tester (
    .inp(trim_inp), .inn(trim_inn), .outp(trim_outp), .outn(trim_outn),
    .code(trim_code), .pd(trim_pd)
  );

  pomelo_lpf #(.PARAMS_PLUSARG("run_params")) run_filter (
    .inp(run_inp), .inn(run_inn), .outp(run_outp), .outn(run_outn),
    .code(run_code), .pd(run_pd), .iref(run_iref)
  );
  pomelo_tester run_tester (
    .inp(run_inp), .inn(run_inn), .outp(run_outp), .outn(run_outn),
    .code(run_code), .pd(run_pd)
  );

  // Give the bench reference's PTAT current at a temperature
  function automatic real reference_current(real temperature_c);
    return 50.0e-6 * (temperature_c + 273.15) / 300.15;
  endfunction

  // Stop on a reference that differs from the one the parameters were fitted at
  task automatic check_reference(input string role, input real iref, input real iref_fit,
                                 input real temperature_c);
    $display("%s reference %0.3f uA at %0.1f C, parameters fitted at %0.3f uA",
             role, iref * 1.0e6, temperature_c, iref_fit * 1.0e6);
    if (iref / iref_fit > 1.01 || iref / iref_fit < 0.99)
      $fatal(1, "%s parameters: iref_a %g A is not the bench reference %g A at %0.1f C",
             role, iref_fit, iref, temperature_c);
  endtask

  task automatic check_finite(input string name, input real value);
    if (!is_finite(value)) $fatal(1, "trim bench: %s is not a finite number", name);
  endtask

  initial begin : trim
    real drop;
    real next_drop;
    int chosen;
    int trial;
    real bandwidth_mhz;
    real hd3;

    // Let both models read their files first
    #1;
    trim_iref = reference_current(trim_filter.temperature_c);
    run_iref = reference_current(run_filter.temperature_c);
    check_reference("trim", trim_iref, trim_filter.iref_fit, trim_filter.temperature_c);
    check_reference("run", run_iref, run_filter.iref_fit, run_filter.temperature_c);

    // Search the code at the trim parameters
    $display("trim search at %s, %0.2f V, %0.1f C", trim_filter.corner, trim_filter.vdd_v,
             trim_filter.temperature_c);
    trim_tester.power_up(4.0 * trim_filter.wake_ns);
    chosen = 0;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      trial = chosen | weight;
      trim_tester.set_code(5'(trial));
      trim_tester.measure_drop(TRIM_MHZ, drop);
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
      trim_tester.set_code(5'(chosen));
      trim_tester.measure_drop(TRIM_MHZ, drop);
      trim_tester.set_code(5'(chosen + 1));
      trim_tester.measure_drop(TRIM_MHZ, next_drop);
      check_finite("the drop at 264 MHz", drop);
      check_finite("the drop at 264 MHz", next_drop);
      $display("  code %2d: %0.3f dB, code %2d: %0.3f dB", chosen, drop, chosen + 1, next_drop);
      chosen = nearer_code(chosen, drop, next_drop);
      $display("  kept code %0d", chosen);
    end
    trim_tester.power_down();

    // Hold the code at the run parameters
    $display("held code %0d at %s, %0.2f V, %0.1f C", chosen, run_filter.corner, run_filter.vdd_v,
             run_filter.temperature_c);
    run_tester.set_code(5'(chosen));
    run_tester.power_up(4.0 * run_filter.wake_ns);
    run_tester.find_bandwidth(SEARCH_LOW_MHZ, SEARCH_HIGH_MHZ, bandwidth_mhz);
    if (!is_finite(bandwidth_mhz))
      $fatal(1, "trim bench: no -3 dB bandwidth between %0.0f and %0.0f MHz at code %0d",
             SEARCH_LOW_MHZ, SEARCH_HIGH_MHZ, chosen);
    run_tester.measure_hd3(HD3_MHZ, HD3_VPP, hd3);
    check_finite("HD3 at 250 MHz", hd3);
    if (trim_tester.samples_not_finite + run_tester.samples_not_finite != 0)
      $fatal(1, "trim bench: the model's outputs were not finite in %0d samples",
             trim_tester.samples_not_finite + run_tester.samples_not_finite);

    // Print the results
    $display("model_code = %0d", chosen);
    $display("model_bw_mhz = %0.2f", bandwidth_mhz);
    $display("model_hd3_250_dbc = %0.1f", hd3);
    $display("trim bench done at %0.0f ns of simulated time", $realtime);
    $finish;
  end

endmodule
