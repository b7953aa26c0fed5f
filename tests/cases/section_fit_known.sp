* Section fit of known biquads
* An all-pole RLC biquad at 100.5 MHz, Q 0.68, and a high-Q biquad on ideal
* transconductors at 256.5 MHz, Q 6.51, with its zero at Q f0, are each fitted
* at a frequency off their f0. The fit must return f0 and Q exactly.
vplus drive 0 dc 0 ac 1
* all-pole, C = 1 pF, L = 1/(w0^2 C), R = sqrt(L/C)/Q
rpole drive lpole 2328.87
lpole lpole pole 2.50789u
cpole pole 0 1p
* high-Q per Eq. 7, C1 = 0.2 pF, C2 = 1 pF
gfollower d 0 drive highq 0.24757m
cone d 0 0.2p
gfeedback highq 0 d 0 2.09892m
gfollowerout 0 highq drive highq 0.24757m
ctwo highq 0 1p
rdc d 0 1e12
.control
set num_threads=1

* fit the all-pole biquad at 80 MHz
ac lin 3 1meg 80meg
let section_response = v(pole)/v(drive)
set section_zero = 0
.include benches/include/section_fit.inc
if abs(section_f0_mhz - 100.5) < 0.1 and abs(section_q - 0.68) < 0.005
  echo "pass: all-pole fit $&section_f0_mhz MHz, Q $&section_q"
else
  echo "fail: all-pole fit $&section_f0_mhz MHz, Q $&section_q, expected 100.5 MHz, Q 0.68"
end

* fit the high-Q biquad at 240 MHz
ac lin 3 1meg 240meg
let section_response = v(highq)/v(drive)
set section_zero = 1
.include benches/include/section_fit.inc
if abs(section_f0_mhz - 256.5) < 0.3 and abs(section_q - 6.51) < 0.05
  echo "pass: high-Q fit $&section_f0_mhz MHz, Q $&section_q"
else
  echo "fail: high-Q fit $&section_f0_mhz MHz, Q $&section_q, expected 256.5 MHz, Q 6.51"
end
.endc
.end
