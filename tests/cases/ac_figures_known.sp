* Response figures of a known biquad
* Each side is a series RLC low-pass with f0 = 100 MHz and Q = 1, so the
* -3 dB point against 10 MHz is 126.77 MHz, the attenuation at 528 MHz is
* 28.80 dB and the ripple from 1 to 200 MHz is 12.39 dB.
vplus drive_plus 0 dc 0 ac 0.5
vminus drive_minus 0 dc 0 ac 0.5 180
rplus drive_plus lplus 1591.55
lplus lplus voutp 2.53303u
cplus voutp 0 1p
rminus drive_minus lminus 1591.55
lminus lminus voutn 2.53303u
cminus voutn 0 1p
.control
set num_threads=1
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc

* check against the known answers
if abs(response_bw_mhz - 126.77) < 0.3
  echo "pass: bandwidth $&response_bw_mhz MHz"
else
  echo "fail: bandwidth $&response_bw_mhz MHz, expected 126.77"
end
if abs(response_atten_528 - 28.80) < 0.05
  echo "pass: attenuation at 528 MHz $&response_atten_528 dB"
else
  echo "fail: attenuation at 528 MHz $&response_atten_528 dB, expected 28.80"
end
if abs(response_ripple - 12.39) < 0.05
  echo "pass: ripple $&response_ripple dB"
else
  echo "fail: ripple $&response_ripple dB, expected 12.39"
end
.endc
.end
