* Pomelo supply current
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 dc 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* average the active supply current
save i(vsupply)
tran 0.1n 200n 0 0.1n
meas tran supply_active avg i(vsupply) from=100n to=200n
let idd_ma = -1000*supply_active
echo "idd_ma = $&idd_ma"

* assert power-down and average again
* The run starts from the power-down operating point, so the average holds no
* charge current of the wake or sleep edge.
alter vpd dc = $trim_run_vdd
tran 1n 500n 0 1n
meas tran supply_down avg i(vsupply) from=400n to=500n
let ipd_ua = -1e6*supply_down
echo "ipd_ua = $&ipd_ua"
.endc
.end
