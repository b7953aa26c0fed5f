* Response figures of a response that never falls
* expect: failure
* A plain wire never drops 3 dB, so the bandwidth cannot be measured and no
* result may be printed.
vplus voutp 0 dc 0 ac 0.5
vminus voutn 0 dc 0 ac 0.5 180
rplus voutp 0 1k
rminus voutn 0 1k
.control
set num_threads=1
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "result bandwidth = $&response_bw_mhz"
.endc
.end
