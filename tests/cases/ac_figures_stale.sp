* Response figures left from an earlier sweep
* expect: failure
* The first sweep is a 100 MHz RC low-pass and its figures are good. The
* second, with the capacitors all but removed, never drops 3 dB, so no
* bandwidth may be printed, and the first sweep's value must not stand in.
vplus sourcep 0 dc 0 ac 0.5
vminus sourcen 0 dc 0 ac 0.5 180
rplus sourcep voutp 1k
rminus sourcen voutn 1k
cplus voutp 0 1.59p
cminus voutn 0 1.59p
.control
set num_threads=1
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "first bandwidth $&response_bw_mhz"
alter cplus 1e-21
alter cminus 1e-21
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "result bandwidth = $&response_bw_mhz"
.endc
.end
