* Pomelo wake from power-down
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1 sin(0 0.1 50meg)
vpd pd_drive 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

.control
set num_threads=1
.include benches/include/trim_search.inc

* release power-down under a 50 MHz tone
save v(voutp) v(voutn)
tran 20p 520n 0 20p
linearize v(voutp) v(voutn)
let wake_common = (v(voutp) + v(voutn))/2
let wake_signal = v(voutp) - v(voutn)
set wake_release = 20.05e-9
set wake_period = 20e-9
.include benches/include/wake_time.inc
echo "t_cm_ns = $&wake_common_ns"
echo "t_amp_ns = $&wake_amplitude_ns"
echo "t_wake_ns = $&wake_ns"

* keep the waveform for the datasheet plots
wrdata wake_waveform.txt wake_common wake_signal
.endc
.end
