* Wake time from a uniform transient
* Takes wake_common and wake_signal on a uniform time grid, a tone of period
* wake_period and the release time wake_release. The final values come from
* the last five periods. The amplitude is taken over a sliding window of one
* period stepped by a tenth of a period, and a window counts at its end, so
* the amplitude time errs late by up to one period.

* final common mode and amplitude
let wake_step = time[1] - time[0]
let wake_points = length(time)
let wake_window = floor($wake_period/wake_step + 0.5)
let wake_final_start = wake_points - 5*wake_window
let wake_final_common = mean(wake_common[wake_final_start, wake_points - 1])
let tone_signal = wake_signal[wake_final_start, wake_points - 1]
let wake_final_time = time[wake_final_start, wake_points - 1]
let wake_final_cosine = 2*mean(tone_signal*cos(2*pi*wake_final_time/$wake_period))
let wake_final_sine = 2*mean(tone_signal*sin(2*pi*wake_final_time/$wake_period))
let wake_final_amplitude = sqrt(wake_final_cosine^2 + wake_final_sine^2)

* last time the common mode is 10 mV away
let wake_common_error = abs(wake_common - wake_final_common)
meas tran wake_common_time when wake_common_error=0.01 cross=last

* last window whose amplitude is 0.5 dB or more away
let wake_amplitude_time = $wake_release
let wake_hop = floor(wake_window/10)
let index = floor($wake_release/wake_step)
while index + wake_window le wake_points
  let window_time = time[index, index + wake_window - 1]
  let window_signal = wake_signal[index, index + wake_window - 1]
  let window_cosine = 2*mean(window_signal*cos(2*pi*window_time/$wake_period))
  let window_sine = 2*mean(window_signal*sin(2*pi*window_time/$wake_period))
  let window_amplitude = sqrt(window_cosine^2 + window_sine^2)
  if abs(20*log10(window_amplitude/wake_final_amplitude)) ge 0.5
    let wake_amplitude_time = time[index + wake_window - 1]
  end
  let index = index + wake_hop
end

* wake is the later of the two
let wake_common_ns = 1e9*(wake_common_time - $wake_release)
let wake_amplitude_ns = 1e9*(wake_amplitude_time - $wake_release)
let wake_ns = wake_common_ns
if wake_amplitude_ns > wake_common_ns
  let wake_ns = wake_amplitude_ns
end
