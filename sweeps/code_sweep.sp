* Pomelo bandwidth against code
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1
set trim_high = $&@vsupply[dc]

* sweep every code at the run condition
foreach sweep_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let trim_apply = $sweep_code
  .include benches/include/trim_apply.inc
  ac dec 100 1meg 1g
  .include benches/include/ac_figures.inc
  echo "bw_code_{$sweep_code}_mhz = $&response_bw_mhz"
  echo "ripple_code_{$sweep_code}_db = $&response_ripple"
end
.endc
.end
