// Pomelo model measurements
`ifndef POMELO_MEASURE_SVH
`define POMELO_MEASURE_SVH

`timescale 1ns / 1ps

package pomelo_measure;

  localparam real PI = 3.14159265358979323846;
  localparam real TARGET_DROP_DB = 3.0;
  localparam real EDGE_RESOLUTION_MHZ = 0.05;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic bit is_finite(real value);
    return (($realtobits(value) >> 52) & 64'h7ff) != 64'h7ff;
  endfunction

  // Count the samples of the most whole periods that fit in the record
  function automatic int whole_period_samples(int available, real step_ns, real freq_mhz);
    real samples_per_period;
    int periods;
    if (!(step_ns > 0) || !(freq_mhz > 0) || available <= 0) return 0;
    samples_per_period = 1.0e3 / (freq_mhz * step_ns);
    periods = $rtoi(available / samples_per_period);
    if (periods < 1) return 0;
    return $rtoi(periods * samples_per_period + 0.5) > available
           ? available : $rtoi(periods * samples_per_period + 0.5);
  endfunction

  // Correlate the last whole periods of the record with a sine and a cosine
  function automatic real correlate(real samples[], real step_ns, real freq_mhz, int count);
    real in_phase = 0;
    real quadrature = 0;
    real phase;
    int first = samples.size() - count;
    for (int k = 0; k < count; k++) begin
      if (!is_finite(samples[first + k])) return not_a_number();
      phase = 2.0 * PI * freq_mhz * 1.0e-3 * step_ns * k;
      in_phase += samples[first + k] * $sin(phase);
      quadrature += samples[first + k] * $cos(phase);
    end
    return 2.0 / count * $sqrt(in_phase * in_phase + quadrature * quadrature);
  endfunction

  // Read a tone's peak amplitude over the record's last whole periods
  function automatic real tone_amplitude(real samples[], real step_ns, real freq_mhz);
    int count = whole_period_samples(samples.size(), step_ns, freq_mhz);
    if (count == 0) return not_a_number();
    return correlate(samples, step_ns, freq_mhz, count);
  endfunction

  // Read the third harmonic against the fundamental over whole fundamental periods
  function automatic real hd3_dbc(real samples[], real step_ns, real freq_mhz);
    int count = whole_period_samples(samples.size(), step_ns, freq_mhz);
    real fundamental;
    real third;
    if (count == 0) return not_a_number();
    fundamental = correlate(samples, step_ns, freq_mhz, count);
    third = correlate(samples, step_ns, 3.0 * freq_mhz, count);
    if (!(fundamental > 0) || !(third > 0)) return not_a_number();
    return 20.0 * $log10(third / fundamental);
  endfunction

  // Find the phase of the cosine a tone follows, from the window's first sample
  function automatic real correlate_phase(real samples[], real step_ns, real freq_mhz, int count);
    real in_phase = 0;
    real quadrature = 0;
    real phase;
    int first = samples.size() - count;
    for (int k = 0; k < count; k++) begin
      if (!is_finite(samples[first + k])) return not_a_number();
      phase = 2.0 * PI * freq_mhz * 1.0e-3 * step_ns * k;
      in_phase += samples[first + k] * $sin(phase);
      quadrature += samples[first + k] * $cos(phase);
    end
    return $atan2(-in_phase, quadrature);
  endfunction

  // Read the third harmonic's phase against three times the fundamental's,
  // in (-pi, pi]; the difference does not depend on where the window starts
  function automatic real hd3_phase(real samples[], real step_ns, real freq_mhz);
    int count = whole_period_samples(samples.size(), step_ns, freq_mhz);
    real difference;
    if (count == 0) return not_a_number();
    difference = correlate_phase(samples, step_ns, 3.0 * freq_mhz, count)
                 - 3.0 * correlate_phase(samples, step_ns, freq_mhz, count);
    if (!is_finite(difference)) return not_a_number();
    difference -= 2.0 * PI * $floor(difference / (2.0 * PI));
    return difference > PI ? difference - 2.0 * PI : difference;
  endfunction

  // Express a tone's loss against the reference tone in dB
  function automatic real drop_db(real reference, real amplitude);
    if (!(reference > 0) || !(amplitude > 0)) return not_a_number();
    return 20.0 * $log10(reference / amplitude);
  endfunction

  // Keep a search bit while the bandwidth is still below the target
  function automatic bit keep_bit(real drop);
    return drop > TARGET_DROP_DB;
  endfunction

  // Pick the code whose drop at the target frequency is nearer 3 dB
  function automatic int nearer_code(int code, real drop, real next_drop);
    real miss = drop - TARGET_DROP_DB;
    real next_miss = next_drop - TARGET_DROP_DB;
    return next_miss * next_miss < miss * miss ? code + 1 : code;
  endfunction

  // Narrow the -3 dB bracket around a probe frequency
  function automatic real narrow_low(real low, real probe, real drop);
    return drop > TARGET_DROP_DB ? low : probe;
  endfunction

  function automatic real narrow_high(real high, real probe, real drop);
    return drop > TARGET_DROP_DB ? probe : high;
  endfunction

  function automatic bit edge_resolved(real low, real high);
    return high - low <= EDGE_RESOLUTION_MHZ;
  endfunction

  // Check that the bracket holds the edge: passband at low, stopband at high
  function automatic bit edge_bracketed(real low_drop, real high_drop);
    return is_finite(low_drop) && is_finite(high_drop)
           && low_drop <= TARGET_DROP_DB && high_drop > TARGET_DROP_DB;
  endfunction

endpackage

`endif
