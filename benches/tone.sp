* Pomelo adjacent-channel rejection
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference tone_528 dc 0 ac 1 sin(0 0.1 10meg)
vtone tone_528 0 dc 0 sin(0 0.1 528meg)
vpd pd_drive 0 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* run both tones
* The window of 500 ns holds whole periods of both tones (5 and 264).
save v(voutp) v(voutn)
tran 25p 600n 100n 25p
linearize v(voutp) v(voutn)
let tone_signal = v(voutp) - v(voutn)

* compare the two tones at the output
set tone_frequency = 10e6
.include benches/include/tone_amplitude.inc
let tone_wanted = tone_amplitude
set tone_frequency = 528e6
.include benches/include/tone_amplitude.inc
let rejection = 20*log10(tone_wanted/tone_amplitude)
let amplitude_10_mv = 1000*tone_wanted
echo "amplitude_10_mv = $&amplitude_10_mv"
echo "rej_528_db = $&rejection"
.endc
.end
