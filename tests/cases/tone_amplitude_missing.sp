* Tone amplitude with no signal
* expect: failure
* No tone_signal is made, so the correlation cannot run and no result may be
* printed.
bsignal voutp 0 v = 0.3*sin(2*pi*10meg*time)
rsignal voutp 0 1k
.control
set num_threads=1
tran 25p 600n 100n 25p
linearize v(voutp)
set tone_frequency = 10e6
.include benches/include/tone_amplitude.inc
echo "result amplitude = $&tone_amplitude"
.endc
.end
