* Pomelo loop stability and section 3 Q
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

* loop copy of the filter with its own bias and reference
* The copy shares the code and pd pins with the filter, so it holds the same
* trimmed code. Each series source is a short and each shunt source is open
* until its loop is measured.
xloop_reference loop_iref pomelo_bench_reference
xloop_bias vdd 0 loop_iref code4 code3 code2 code1 code0 pd loop_nbias loop_ncas loop_pbias loop_pcas loop_nbias1 loop_pbias1 loop_ncaslow loop_pd_n core_drive core_sense pomelo_bias_open

* CTAT core of the copy broken between its drive and its amplifier gate
vloop_core core_sense core_drive dc 0 ac 0
iloop_core 0 core_sense dc 0 ac 0
rloop_inp input_common loop_inp 100
rloop_inn input_common loop_inn 100

* section 1 with x of half a to the cross gate of half b broken
xs1a vdd 0 loop_inp s1_xa s1_xb s1_outn loop_nbias1 loop_ncas loop_pbias1 loop_pcas pd loop_pd_n pomelo_sect1_half
xs1b vdd 0 loop_inn s1_xb s1_cross_b s1_outp loop_nbias1 loop_ncas loop_pbias1 loop_pcas pd loop_pd_n pomelo_sect1_half
vloop_s1 s1_cross_b s1_xa dc 0 ac 0
iloop_s1 0 s1_cross_b dc 0 ac 0

* section 2 broken the same way
xs2a vdd 0 s1_outp s2_xa s2_xb s2_outn loop_nbias1 loop_ncas loop_pbias1 loop_pcas loop_ncaslow pd loop_pd_n pomelo_sect2_half
xs2b vdd 0 s1_outn s2_xb s2_cross_b s2_outp loop_nbias1 loop_ncas loop_pbias1 loop_pcas loop_ncaslow pd loop_pd_n pomelo_sect2_half
vloop_s2 s2_cross_b s2_xa dc 0 ac 0
iloop_s2 0 s2_cross_b dc 0 ac 0

* section 3 with d of half a to the gate of its M2 broken
xs3 vdd 0 s2_outp s2_outn s3_outp s3_outn s3_da s3_db s3_gate_a s3_db loop_nbias loop_ncas loop_pbias loop_pcas pd loop_pd_n pomelo_sect3
vloop_s3 s3_gate_a s3_da dc 0 ac 0
iloop_s3 0 s3_gate_a dc 0 ac 0
cloop_loadp s3_outp 0 250f
cloop_loadn s3_outn 0 250f

.control
set num_threads=1
.include benches/include/trim_search.inc

* fit each section inside the filter
.include benches/include/section_fits.inc
echo "f1_mhz = $f1_value"
echo "q1 = $q1_value"
echo "f2_mhz = $f2_value"
echo "q2 = $q2_value"
echo "f3_mhz = $f3_value"
echo "zero3_mhz = $zero3_value"
alter vsignal acmag = 0

* inner loop of section 3
set loop_vsource = vloop_s3
set loop_isource = iloop_s3
set loop_driver = s3_da
set loop_receiver = s3_gate_a
.include benches/include/loop_gain.inc
.include benches/include/phase_margin.inc
set pm_value = $&margin_deg
echo "crossover_mhz = $&margin_crossover_mhz"

* ring of section 1
set loop_vsource = vloop_s1
set loop_isource = iloop_s1
set loop_driver = s1_xa
set loop_receiver = s1_cross_b
.include benches/include/loop_gain.inc
.include benches/include/ring_margin.inc
set ring1_value = $&ring_margin
echo "ring1_db = $ring1_value"

* ring of section 2
set loop_vsource = vloop_s2
set loop_isource = iloop_s2
set loop_driver = s2_xa
set loop_receiver = s2_cross_b
.include benches/include/loop_gain.inc
.include benches/include/ring_margin.inc
set ring2_value = $&ring_margin
echo "ring2_db = $ring2_value"

* loop of the bias core
set loop_vsource = vloop_core
set loop_isource = iloop_core
set loop_driver = core_drive
set loop_receiver = core_sense
.include benches/include/loop_gain.inc
.include benches/include/phase_margin.inc
set core_value = $&margin_deg
echo "core_crossover_mhz = $&margin_crossover_mhz"

* report the smaller ring margin
* Each ac run opens a new plot and hides the vectors of the last one, so the
* figures are carried in variables.
let smaller_first = $ring1_value
let smaller_second = $ring2_value
.include benches/include/keep_smaller.inc
echo "pm_deg = $pm_value"
echo "pf_margin_db = $&smaller"
echo "q3 = $q3_value"
echo "core_pm_deg = $core_value"
.endc
.end
