* Phase margin of an ideal loop past 180 degrees
* The two-pole loop at f0 = 256.5 MHz, Q = 6.51, with a third pole at 2 f0,
* has its phase at -196.05 degrees where its gain crosses unity (242.3 MHz),
* so its margin is -16.05 degrees. A margin read as +343.95 degrees would pass
* any limit, which is the fault this case guards.
ga output 0 receiver 0 -1.6116e-3
coutput output 0 1p
gdamping output 0 output 0 2.4756e-4
gpole 0 pole output 0 3.2232e-3
cpole pole 0 1p
rpole pole 0 310.25
gb driver 0 pole 0 1.6116e-3
cdriver driver 0 1p
rdc driver 0 1e12
cgate receiver 0 1f
vloop receiver driver dc 0 ac 0
iloop 0 receiver dc 0 ac 0
.control
set num_threads=1
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = driver
set loop_receiver = receiver
.include benches/include/loop_gain.inc
.include benches/include/phase_margin.inc
if abs(margin_deg + 16.05) < 0.1
  echo "pass: three-pole loop margin $&margin_deg degrees at $&margin_crossover_mhz MHz"
else
  echo "fail: three-pole loop margin $&margin_deg degrees, expected -16.05"
end
.endc
.end
