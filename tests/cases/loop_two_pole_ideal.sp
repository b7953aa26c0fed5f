* Phase margin of ideal two-pole loops
* Each loop is w0^2/(s(s + w0/Q)) at f0 = 256.5 MHz, broken at a gate of
* 1 fF. The margin is 8.79 degrees at Q = 6.51 and 18.92 degrees at Q = 3.
.param damping_high=2.4756e-4
.param damping_low=5.3720e-4
.subckt two_pole_loop driver receiver damping=1
ga output 0 receiver 0 -1.6116e-3
coutput output 0 1p
gdamping output 0 output 0 {damping}
gb driver 0 output 0 1.6116e-3
cdriver driver 0 1p
rdc driver 0 1e12
cgate receiver 0 1f
.ends two_pole_loop
xhigh driver_high receiver_high two_pole_loop damping={damping_high}
vloop_high receiver_high driver_high dc 0 ac 0
iloop_high 0 receiver_high dc 0 ac 0
xlow driver_low receiver_low two_pole_loop damping={damping_low}
vloop_low receiver_low driver_low dc 0 ac 0
iloop_low 0 receiver_low dc 0 ac 0
.control
set num_threads=1

* check each loop against its known margin
foreach case high:8.79 low:18.92
  set loop_name = `echo $case | cut -d: -f1`
  set expected = `echo $case | cut -d: -f2`
  set loop_vsource = vloop_$loop_name
  set loop_isource = iloop_$loop_name
  set loop_driver = driver_$loop_name
  set loop_receiver = receiver_$loop_name
  .include benches/include/loop_gain.inc
  .include benches/include/phase_margin.inc
  if abs(margin_deg - $expected) < 0.1
    echo "pass: $loop_name loop margin $&margin_deg degrees at $&margin_crossover_mhz MHz"
  else
    echo "fail: $loop_name loop margin $&margin_deg degrees, expected $expected"
  end
end
.endc
.end
