* Pomelo bandwidth at the model's code
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1

* hold the model's code at the run condition
let run_supply = @vsupply[dc]
set trim_high = $&run_supply
let trim_apply = $model_code
.include benches/include/trim_apply.inc

* measure the bandwidth against 10 MHz
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "confirm code $model_code"
echo "confirm bandwidth_mhz $&response_bw_mhz"
.endc
