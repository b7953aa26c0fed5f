* Wake time of known waveforms
* The common mode settles as 0.5 exp(-t/10 ns) after release at 20 ns, so it
* is within 10 mV 39.1 ns after release. The tone's amplitude grows as
* 1 - exp(-t/tau). With tau = 5 ns it is within 0.5 dB after 14.3 ns, and the
* amplitude figure ends on a window's end up to one period later. With
* tau = 20 ns it needs 57.6 ns, so the amplitude sets the wake time.
.param tau=5n
vtime clock 0 pwl(0 0 1 1)
bcommon common 0 v = 0.9 - 0.5*exp(-max(time - 20n, 0)/10n)
bsignal signal 0 v = 0.1*(1 - exp(-max(time - 20n, 0)/tau))*sin(2*pi*50meg*time)
bplus voutp 0 v = v(common) + v(signal)/2
bminus voutn 0 v = v(common) - v(signal)/2
rplus voutp 0 1k
rminus voutn 0 1k
.control
set num_threads=1

* check both orders of the two figures
foreach case 5n:14.3:0 20n:57.6:1
  set tau_value = `echo $case | cut -d: -f1`
  set amplitude_low = `echo $case | cut -d: -f2`
  set later = `echo $case | cut -d: -f3`
  alterparam tau = $tau_value
  reset
  tran 20p 520n 0 20p
  linearize v(voutp) v(voutn)
  let wake_common = (v(voutp) + v(voutn))/2
  let wake_signal = v(voutp) - v(voutn)
  set wake_release = 20e-9
  set wake_period = 20e-9
  .include benches/include/wake_time.inc
  if abs(wake_common_ns - 39.12) < 0.1
    echo "pass: tau $tau_value, common mode settles in $&wake_common_ns ns"
  else
    echo "fail: tau $tau_value, common mode settles in $&wake_common_ns ns, expected 39.12"
  end
  let amplitude_high = $amplitude_low + 20
  if wake_amplitude_ns ge $amplitude_low and wake_amplitude_ns le amplitude_high
    echo "pass: tau $tau_value, amplitude settles in $&wake_amplitude_ns ns"
  else
    echo "fail: tau $tau_value, amplitude settles in $&wake_amplitude_ns ns, expected $amplitude_low to 20 ns more"
  end
  let expected_ns = (1 - $later)*wake_common_ns + $later*wake_amplitude_ns
  if wake_ns = expected_ns
    echo "pass: tau $tau_value, wake takes the later figure"
  else
    echo "fail: tau $tau_value, wake is $&wake_ns ns, expected $&expected_ns ns"
  end
end
.endc
.end
