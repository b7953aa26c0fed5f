* Pomelo supply current
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 dc 0

* branch copy, held in power-down, one supply a block
* The copy repeats the wiring of pomelo_lpf so that each block's power-down
* current can be read on its own.
vbranch_bias branch_vdd_bias 0 {vdd}
vbranch_sect1 branch_vdd_sect1 0 {vdd}
vbranch_sect2 branch_vdd_sect2 0 {vdd}
vbranch_sect3 branch_vdd_sect3 0 {vdd}
vbranch_pd branch_pd_drive 0 {vdd}
rbranch_pd branch_pd_drive branch_pd 100
xbranch_reference branch_iref pomelo_bench_reference
rbranch_inp input_common branch_inp 100
rbranch_inn input_common branch_inn 100
xbranch_bias branch_vdd_bias 0 branch_iref code4 code3 code2 code1 code0 branch_pd branch_nbias branch_ncas branch_pbias branch_pcas branch_nbias1 branch_pbias1 branch_ncaslow branch_pd_n pomelo_bias
xbranch_sect1 branch_vdd_sect1 0 branch_inp branch_inn branch_mid1p branch_mid1n branch_nbias1 branch_ncas branch_pbias1 branch_pcas branch_pd branch_pd_n pomelo_sect1
xbranch_sect2 branch_vdd_sect2 0 branch_mid1p branch_mid1n branch_mid2p branch_mid2n branch_nbias1 branch_ncas branch_pbias1 branch_pcas branch_ncaslow branch_pd branch_pd_n pomelo_sect2
xbranch_sect3 branch_vdd_sect3 0 branch_mid2p branch_mid2n branch_outp branch_outn branch_dp branch_dn branch_dp branch_dn branch_nbias branch_ncas branch_pbias branch_pcas branch_pd branch_pd_n pomelo_sect3
cbranch_loadp branch_outp 0 250f
cbranch_loadn branch_outn 0 250f

.control
set num_threads=1
.include benches/include/trim_search.inc

* average the active supply current
save i(vsupply) i(vbranch_bias) i(vbranch_sect1) i(vbranch_sect2) i(vbranch_sect3)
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

* power-down current of each block
meas tran branch_bias avg i(vbranch_bias) from=400n to=500n
meas tran branch_sect1 avg i(vbranch_sect1) from=400n to=500n
meas tran branch_sect2 avg i(vbranch_sect2) from=400n to=500n
meas tran branch_sect3 avg i(vbranch_sect3) from=400n to=500n
let ipd_bias_ua = -1e6*branch_bias
let ipd_sect1_ua = -1e6*branch_sect1
let ipd_sect2_ua = -1e6*branch_sect2
let ipd_sect3_ua = -1e6*branch_sect3
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "ipd_sect1_ua = $&ipd_sect1_ua"
echo "ipd_sect2_ua = $&ipd_sect2_ua"
echo "ipd_sect3_ua = $&ipd_sect3_ua"
.endc
.end
