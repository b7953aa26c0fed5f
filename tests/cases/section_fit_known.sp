* Section fit of known biquads
* An all-pole RLC biquad at 100.5 MHz, Q 0.68, a high-Q biquad on ideal
* transconductors at 256.5 MHz, Q 6.51, with its zero at Q f0, and an RLC
* biquad at 256.5 MHz, Q 6.51, with its zero moved to 1 GHz, are each fitted
* over a band. The fit must return f0 within 0.5 %, Q within 2 % and the zero
* within 2 %.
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

* RLC biquad with a zero at 1 GHz from its capacitor current
rmoved drive lmoved 95.3129
lmoved lmoved moved 385.004n
vsense moved moved_cap 0
cmoved moved_cap 0 1p
hzero zero_part 0 vsense 159.155
bsum withzero 0 v = v(moved) + v(zero_part)

.control
set num_threads=1

* fit the all-pole biquad up to 150 MHz
ac lin 40 1meg 150meg
let section_response = v(pole)/v(drive)
.include benches/include/section_fit.inc
if abs(section_f0_mhz/100.5 - 1) < 0.005 and abs(section_q/0.68 - 1) < 0.02
  echo "pass: all-pole fit $&section_f0_mhz MHz, Q $&section_q"
else
  echo "fail: all-pole fit $&section_f0_mhz MHz, Q $&section_q, expected 100.5 MHz, Q 0.68"
end

* fit the high-Q biquad up to 320 MHz
ac lin 40 1meg 320meg
let section_response = v(highq)/v(drive)
.include benches/include/section_fit.inc
let expected_zero = 6.51*256.5
if abs(section_f0_mhz/256.5 - 1) < 0.005 and abs(section_q/6.51 - 1) < 0.02 and abs(section_zero_mhz/expected_zero - 1) < 0.02
  echo "pass: high-Q fit $&section_f0_mhz MHz, Q $&section_q, zero $&section_zero_mhz MHz"
else
  echo "fail: high-Q fit $&section_f0_mhz MHz, Q $&section_q, zero $&section_zero_mhz MHz, expected 256.5 MHz, Q 6.51, zero $&expected_zero MHz"
end

* fit the biquad with its zero at 1 GHz
ac lin 40 1meg 320meg
let section_response = v(withzero)/v(drive)
.include benches/include/section_fit.inc
if abs(section_f0_mhz/256.5 - 1) < 0.005 and abs(section_q/6.51 - 1) < 0.02 and abs(section_zero_mhz/1000 - 1) < 0.02
  echo "pass: moved-zero fit $&section_f0_mhz MHz, Q $&section_q, zero $&section_zero_mhz MHz"
else
  echo "fail: moved-zero fit $&section_f0_mhz MHz, Q $&section_q, zero $&section_zero_mhz MHz, expected 256.5 MHz, Q 6.51, zero 1000 MHz"
end
.endc
.end
