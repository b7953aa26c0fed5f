* Section fit of a fourth-order response
* expect: failure
* Two RLC biquads in cascade (194.8 MHz, Q 1.81, then 256.5 MHz, Q 6.51) are
* no single biquad, so the fit must leave no Q.
vplus drive 0 dc 0 ac 1
rfirst drive lfirst 451.391
lfirst lfirst first 667.517n
cfirst first 0 1p
ebuffer buffered 0 first 0 1
rsecond buffered lsecond 95.3129
lsecond lsecond second 385.004n
csecond second 0 1p
.control
set num_threads=1
ac lin 40 1meg 320meg
let section_response = v(second)/v(drive)
.include benches/include/section_fit.inc
echo "result q = $&section_q"
.endc
.end
