// Pomelo model tone tester
`ifndef POMELO_TESTER_SVH
`define POMELO_TESTER_SVH

`timescale 1ns / 1ps

module pomelo_tester #(
  parameter real STEP_NS = 0.05,
  parameter real INPUT_COMMON_MODE_V = 0.9
) (
  output real        inp,
  output real        inn,
  input  real        outp,
  input  real        outn,
  output logic [4:0] code,
  output logic       pd
);

  import pomelo_measure::*;

  localparam real SETTLE_NS = 100.0;
  localparam real WINDOW_NS = 40.0;
  localparam real REFERENCE_MHZ = 10.0;
  localparam real SMALL_VPP = 0.02;

  // Sample counts for the benches' output checks
  int samples_taken = 0;
  int samples_not_finite = 0;

  initial begin
    inp = INPUT_COMMON_MODE_V;
    inn = INPUT_COMMON_MODE_V;
    code = 5'd0;
    pd = 1'b1;
  end

  // Apply a differential input around the input common mode
  task automatic drive(input real difference);
    inp = INPUT_COMMON_MODE_V + difference / 2.0;
    inn = INPUT_COMMON_MODE_V - difference / 2.0;
  endtask

  // Tick on the half step between two model steps, so that inputs and
  // samples never race the model's own update
  event tick;

  initial begin
    #(STEP_NS / 2.0);
    forever begin
      ->tick;
      #(STEP_NS);
    end
  end

  // Read the differential output, counting any sample that is not finite
  function automatic real output_difference();
    samples_taken++;
    if (!is_finite(outp) || !is_finite(outn)) samples_not_finite++;
    return outp - outn;
  endfunction

  // Count the recorded samples that are not finite
  function automatic void count_samples(real samples[]);
    foreach (samples[k]) begin
      samples_taken++;
      if (!is_finite(samples[k])) samples_not_finite++;
    end
  endfunction

  task automatic wait_ns(input real duration_ns);
    repeat ($rtoi($ceil(duration_ns / STEP_NS))) begin
      @(tick);
      void'(output_difference());
    end
  endtask

  task automatic power_up(input real wake_wait_ns);
    pd = 1'b0;
    wait_ns(wake_wait_ns);
  endtask

  task automatic power_down();
    pd = 1'b1;
    wait_ns(STEP_NS);
  endtask

  task automatic set_code(input logic [4:0] value);
    code = value;
  endtask

  task automatic set_pd(input logic value);
    pd = value;
  endtask

  // Drive a differential sine and record the output after settling
  task automatic run_tone(input real freq_mhz, input real vpp, input real settle_ns,
                          input real window_ns, output real samples[]);
    int settle_steps = $rtoi($ceil(settle_ns / STEP_NS));
    int record_steps = $rtoi($ceil(window_ns / STEP_NS));
    real omega = 2.0 * PI * freq_mhz * 1.0e-3;
    real difference;

    samples = new[record_steps];
    @(tick);
    for (int k = 0; k < settle_steps + record_steps; k++) begin
      difference = vpp / 4.0 * $sin(omega * STEP_NS * k);
      inp = INPUT_COMMON_MODE_V + difference;
      inn = INPUT_COMMON_MODE_V - difference;
      @(tick);
      if (k >= settle_steps) samples[k - settle_steps] = outp - outn;
    end
    count_samples(samples);
    drive(0.0);
  endtask

  // Record long enough for at least one whole period
  function automatic real window_for(real freq_mhz);
    return 1.0e3 / freq_mhz > WINDOW_NS ? 1.0e3 / freq_mhz + STEP_NS : WINDOW_NS;
  endfunction

  task automatic measure_amplitude(input real freq_mhz, input real vpp, output real amplitude);
    real samples[];
    run_tone(freq_mhz, vpp, SETTLE_NS, window_for(freq_mhz), samples);
    amplitude = tone_amplitude(samples, STEP_NS, freq_mhz);
  endtask

  // Read the loss of a small tone against the 10 MHz tone
  task automatic measure_drop(input real freq_mhz, output real drop);
    real reference;
    real amplitude;
    measure_amplitude(REFERENCE_MHZ, SMALL_VPP, reference);
    measure_amplitude(freq_mhz, SMALL_VPP, amplitude);
    drop = drop_db(reference, amplitude);
  endtask

  // Bisect the tone frequency for the -3 dB point; NaN when the bracket misses it
  task automatic find_bandwidth(input real low_mhz, input real high_mhz, output real bandwidth_mhz);
    real reference;
    real amplitude;
    real low_drop;
    real high_drop;
    real probe_mhz;
    real drop;

    bandwidth_mhz = not_a_number();
    measure_amplitude(REFERENCE_MHZ, SMALL_VPP, reference);
    measure_amplitude(low_mhz, SMALL_VPP, amplitude);
    low_drop = drop_db(reference, amplitude);
    measure_amplitude(high_mhz, SMALL_VPP, amplitude);
    high_drop = drop_db(reference, amplitude);
    if (!edge_bracketed(low_drop, high_drop)) begin
      $display("tester: no -3 dB edge between %0.2f MHz (%0.3f dB) and %0.2f MHz (%0.3f dB)",
               low_mhz, low_drop, high_mhz, high_drop);
      return;
    end

    while (!edge_resolved(low_mhz, high_mhz)) begin
      probe_mhz = (low_mhz + high_mhz) / 2.0;
      measure_amplitude(probe_mhz, SMALL_VPP, amplitude);
      drop = drop_db(reference, amplitude);
      if (!is_finite(drop)) return;
      low_mhz = narrow_low(low_mhz, probe_mhz, drop);
      high_mhz = narrow_high(high_mhz, probe_mhz, drop);
    end
    bandwidth_mhz = (low_mhz + high_mhz) / 2.0;
  endtask

  task automatic measure_hd3(input real freq_mhz, input real vpp, output real dbc);
    real samples[];
    run_tone(freq_mhz, vpp, SETTLE_NS, window_for(freq_mhz), samples);
    dbc = hd3_dbc(samples, STEP_NS, freq_mhz);
  endtask

  // Hold a differential DC input and read the settled output
  task automatic measure_dc(input real difference, input real settle_ns, output real output_dc);
    @(tick);
    drive(difference);
    repeat ($rtoi($ceil(settle_ns / STEP_NS))) begin
      @(tick);
      output_dc = output_difference();
    end
    drive(0.0);
  endtask

endmodule

`endif
