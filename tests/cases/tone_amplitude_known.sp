* Tone amplitudes of a known two-tone signal
* The signal holds 300 mV at 10 MHz and 3 mV at 528 MHz, 40 dB apart, on a
* window of 500 ns that spans whole periods of both.
bsignal voutp 0 v = 0.3*sin(2*pi*10meg*time + 0.4) + 0.003*cos(2*pi*528meg*time + 1.1)
rsignal voutp 0 1k
.control
set num_threads=1
tran 25p 600n 100n 25p
linearize v(voutp)
let tone_signal = v(voutp)
set tone_frequency = 10e6
.include benches/include/tone_amplitude.inc
let wanted = tone_amplitude
set tone_frequency = 528e6
.include benches/include/tone_amplitude.inc
let rejection = 20*log10(wanted/tone_amplitude)

* check against the known answers
if abs(wanted - 0.3) < 0.003
  echo "pass: 10 MHz amplitude $&wanted V"
else
  echo "fail: 10 MHz amplitude $&wanted V, expected 0.3"
end
if abs(rejection - 40) < 0.2
  echo "pass: rejection $&rejection dB"
else
  echo "fail: rejection $&rejection dB, expected 40"
end
.endc
.end
