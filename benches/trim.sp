* Pomelo trim and bandwidth
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* measure the held code at the run condition
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "bw_mhz = $&response_bw_mhz"
.endc
.end
