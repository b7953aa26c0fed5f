// Model measurement tests
`include "model/pomelo_measure.svh"

`timescale 1ns / 1ps

module pomelo_measure_tb;

  import pomelo_measure::*;

  localparam real STEP_NS = 0.05;

  `include "model/pomelo_check.svh"


  function automatic bit near(real value, real expected, real tolerance);
    return is_finite(value) && value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // Build a record of a fundamental, its second and third harmonic and an offset
  task automatic fill(output real samples[], input int count, input real freq_mhz,
                               input real fundamental, input real second, input real third,
                               input real offset);
    real omega = 2.0 * PI * freq_mhz * 1.0e-3 * STEP_NS;
    samples = new[count];
    for (int k = 0; k < count; k++)
      samples[k] = offset + fundamental * $sin(omega * k + 0.7) + second * $sin(2.0 * omega * k + 0.2)
                   + third * $sin(3.0 * omega * k - 1.1);
  endtask

  // Return the drop of a single pole at a frequency
  function automatic real pole_drop(real freq_mhz, real corner_mhz, int order);
    return order * 10.0 * $log10(1.0 + (freq_mhz / corner_mhz) ** 2);
  endfunction

  // Run the bracket functions on a known response, as the tester does
  function automatic real search_edge(real low, real high, real corner_mhz, int order);
    real probe;
    real drop;
    if (!edge_bracketed(pole_drop(low, corner_mhz, order), pole_drop(high, corner_mhz, order)))
      return not_a_number();
    while (!edge_resolved(low, high)) begin
      probe = (low + high) / 2.0;
      drop = pole_drop(probe, corner_mhz, order);
      low = narrow_low(low, probe, drop);
      high = narrow_high(high, probe, drop);
    end
    return (low + high) / 2.0;
  endfunction

  initial begin
    real samples[];
    real value;
    real expected;

    // Read tone amplitudes with a known answer
    $display("tone amplitude");
    fill(samples, 800, 264.0, 0.3, 0.0, 0.0, 0.2);
    value = tone_amplitude(samples, STEP_NS, 264.0);
    check("264 MHz, 0.3 V peak on a 0.2 V offset", near(value, 0.3, 3.0e-4), $sformatf("%0.5f V", value));
    fill(samples, 2200, 10.0, 0.004, 0.0, 0.0, 0.0);
    value = tone_amplitude(samples, STEP_NS, 10.0);
    check("10 MHz, 4 mV peak", near(value, 0.004, 4.0e-6), $sformatf("%0.6f V", value));
    fill(samples, 800, 264.0, 0.0, 0.0, 0.05, 0.0);
    value = tone_amplitude(samples, STEP_NS, 264.0);
    check("264 MHz reading ignores a 792 MHz tone", near(value, 0.0, 1.0e-3), $sformatf("%0.5f V", value));
    fill(samples, 70, 264.0, 0.3, 0.0, 0.0, 0.0);
    value = tone_amplitude(samples, STEP_NS, 264.0);
    check("record shorter than a period gives no reading", !is_finite(value), $sformatf("%g", value));
    fill(samples, 800, 264.0, 0.3, 0.0, 0.0, 0.0);
    samples[400] = not_a_number();
    value = tone_amplitude(samples, STEP_NS, 264.0);
    check("record with a NaN gives no reading", !is_finite(value), $sformatf("%g", value));
    check("whole periods of 264 MHz in 800 samples",
          whole_period_samples(800, STEP_NS, 264.0) == 758, $sformatf("%0d samples",
          whole_period_samples(800, STEP_NS, 264.0)));

    // Read HD3 with a known answer, in both orders of size
    $display("hd3");
    fill(samples, 800, 250.0, 0.25, 0.01, 0.0025, 0.1);
    value = hd3_dbc(samples, STEP_NS, 250.0);
    check("third harmonic 40 dB down beside a second", near(value, -40.0, 0.01), $sformatf("%0.3f dBc", value));
    fill(samples, 800, 250.0, 0.1, 0.0, 0.2, 0.0);
    value = hd3_dbc(samples, STEP_NS, 250.0);
    check("third harmonic twice the fundamental", near(value, 6.021, 0.01), $sformatf("%0.3f dBc", value));
    fill(samples, 800, 250.0, 0.25, 0.0, 0.0, 0.0);
    samples[10] = not_a_number();
    value = hd3_dbc(samples, STEP_NS, 250.0);
    check("hd3 of a record with a NaN gives no reading", !is_finite(value), $sformatf("%g", value));

    // Read the harmonic's phase in both signs, with the window moved
    $display("hd3 phase");
    fill(samples, 800, 250.0, 0.25, 0.01, 0.0025, 0.1);
    value = hd3_phase(samples, STEP_NS, 250.0);
    expected = -1.1 - 3.0 * 0.7 + 2.0 * PI + PI / 2.0 - 3.0 * PI / 2.0;
    check("harmonic at -1.1 rad against a fundamental at 0.7 rad", near(value, expected, 1.0e-3),
          $sformatf("%0.4f rad against %0.4f rad", value, expected));
    fill(samples, 850, 250.0, 0.25, 0.0, -0.0025, 0.0);
    value = hd3_phase(samples, STEP_NS, 250.0);
    expected = expected + PI;
    check("harmonic of the other sign, from another window start", near(value, expected, 1.0e-3),
          $sformatf("%0.4f rad against %0.4f rad", value, expected));
    fill(samples, 800, 250.0, 0.25, 0.0, 0.0025, 0.0);
    samples[10] = not_a_number();
    value = hd3_phase(samples, STEP_NS, 250.0);
    check("hd3 phase of a record with a NaN gives no reading", !is_finite(value), $sformatf("%g", value));

    // Express drops in both orders
    $display("drop");
    check("half amplitude is a 6.02 dB drop", near(drop_db(1.0, 0.5), 6.021, 0.001),
          $sformatf("%0.3f dB", drop_db(1.0, 0.5)));
    check("double amplitude is a -6.02 dB drop", near(drop_db(0.5, 1.0), -6.021, 0.001),
          $sformatf("%0.3f dB", drop_db(0.5, 1.0)));
    check("zero amplitude gives no drop", !is_finite(drop_db(1.0, 0.0)), $sformatf("%g", drop_db(1.0, 0.0)));

    // Decide search bits and the last step in both orders
    $display("code search");
    check("bit kept at 3.5 dB", keep_bit(3.5) == 1, "more current needed");
    check("bit cleared at 2.5 dB", keep_bit(2.5) == 0, "less current needed");
    check("3.2 and 2.9 dB pick c + 1", nearer_code(17, 3.2, 2.9) == 18,
          $sformatf("code %0d", nearer_code(17, 3.2, 2.9)));
    check("3.1 and 2.7 dB pick c", nearer_code(17, 3.1, 2.7) == 17,
          $sformatf("code %0d", nearer_code(17, 3.1, 2.7)));
    check("3.9 and 3.4 dB pick c + 1", nearer_code(17, 3.9, 3.4) == 18,
          $sformatf("code %0d", nearer_code(17, 3.9, 3.4)));
    check("2.9 and 2.2 dB pick c", nearer_code(17, 2.9, 2.2) == 17,
          $sformatf("code %0d", nearer_code(17, 2.9, 2.2)));

    // Search the -3 dB edge of known responses
    $display("edge search");
    expected = 123.4 * $sqrt($pow(10.0, 0.3) - 1.0);
    value = search_edge(50.0, 600.0, 123.4, 1);
    check("one pole at 123.4 MHz", near(value, expected, EDGE_RESOLUTION_MHZ),
          $sformatf("%0.3f MHz against %0.3f MHz", value, expected));
    expected = 264.0 * $sqrt($pow(10.0, 0.1) - 1.0);
    value = search_edge(100.0, 600.0, 264.0, 3);
    check("three poles at 264 MHz", near(value, expected, EDGE_RESOLUTION_MHZ),
          $sformatf("%0.3f MHz against %0.3f MHz", value, expected));
    value = search_edge(150.0, 600.0, 100.0, 1);
    check("edge below the bracket gives no reading", !is_finite(value), $sformatf("%g", value));
    value = search_edge(150.0, 600.0, 900.0, 1);
    check("edge above the bracket gives no reading", !is_finite(value), $sformatf("%g", value));

    $display("measurement tests: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "measurement tests: %0d failed", failed);
    $finish;
  end

endmodule
