// Pomelo model HD3 sweep
`include "model/pomelo_measure.svh"
`include "model/pomelo_tester.svh"

`timescale 1ns / 1ps

module pomelo_hd3_sweep_tb;

  import pomelo_measure::*;

  // Every frequency puts whole periods of the tone and its third harmonic
  // into the tester's 40 ns window, or one whole period at 10 MHz.
  localparam int TONES = 11;
  localparam int LEVELS = 3;

  // Give a tone's frequency and a level's amplitude
  function automatic real tone_mhz(int tone);
    return tone == 0 ? 10.0 : 25.0 * tone;
  endfunction

  function automatic real level_vpp(int level);
    return level == 0 ? 0.2 : level == 1 ? 0.4 : 0.5;
  endfunction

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

  initial begin : sweep
    int held_code;
    real dbc;

    // Hold the code that the trim chose
    if (!$value$plusargs("code=%d", held_code) || held_code < 0 || held_code > 31)
      $fatal(1, "hd3 sweep: plusarg +code=<0 to 31> is not given");
    #1;
    temperature = filter.fit_temperature_c[1];
    vdd = filter.fit_vdd_v[1];
    iref = filter.ptat_current(temperature);
    $display("hd3 sweep at %s, %0.2f V, %0.1f C, code %0d", filter.corner, vdd, temperature, held_code);
    tester.set_code(5'(held_code));
    tester.power_up(4.0 * filter.wake_ns);

    // Sweep each level and tone
    for (int level = 0; level < LEVELS; level++)
      for (int tone = 0; tone < TONES; tone++) begin
        tester.measure_hd3(tone_mhz(tone), level_vpp(level), dbc);
        if (!is_finite(dbc))
          $fatal(1, "hd3 sweep: no reading at %0.0f MHz, %0.0f mVpp", tone_mhz(tone), 1.0e3 * level_vpp(level));
        $display("hd3 %0.1f %0.0f %0.2f", tone_mhz(tone), 1.0e3 * level_vpp(level), dbc);
      end
    if (tester.samples_not_finite != 0)
      $fatal(1, "hd3 sweep: the model's outputs were not finite in %0d samples", tester.samples_not_finite);
    $display("hd3 sweep done");
    $finish;
  end

endmodule
