* Section 3 alone, trimmed, inner loop and Q
.include cells/pomelo_bias.spice
.include benches/include/reference.inc

* supply and bench reference
vsupply vdd 0 {vdd}
xreference iref pomelo_bench_reference

* bias with its code pins, powered up
vpd pd 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xbias vdd 0 iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n pomelo_bias

* differential input through 100 ohm at the common mode section 2 delivers
vsignal signal_difference 0 dc 0 ac 1
vcommon input_common 0 {input_common_mode}
esignalp signal_plus input_common signal_difference 0 0.5
esignaln signal_minus input_common signal_difference 0 -0.5
rsourcep signal_plus inp 100
rsourcen signal_minus inn 100

* section under test with each d on its own gate, and its ADC load
xdut vdd 0 inp inn outp outn dp dn dp dn nbias ncas pbias pcas pd pd_n pomelo_sect3
cloadp outp 0 250f
cloadn outn 0 250f

* loop copy with d of half p broken from its gate
* The series source is a short and the shunt source open until the loop is
* measured, so the copy sits at the operating point of the section.
rloopp input_common loop_inp 100
rloopn input_common loop_inn 100
xloop vdd 0 loop_inp loop_inn loop_outp loop_outn loop_drive loop_dn loop_gate loop_dn nbias ncas pbias pcas pd pd_n pomelo_sect3
vloop loop_gate loop_drive dc 0 ac 0
iloop 0 loop_gate dc 0 ac 0
cloop_loadp loop_outp 0 250f
cloop_loadn loop_outn 0 250f

.control
set num_threads=1

* remember the run condition
set run_temp = 27
if $?temp
  set run_temp = $temp
end
let run_supply = @vsupply[dc]
set run_vdd = $&run_supply

* move to the trim condition
option temp = 27
alter vsupply dc = 1.8
set trim_high = 1.8
set target_mhz = 256.5

* set each bit from the top while the fitted f0 stays below its target
* A fit that misses 5 % still gives the search its f0; only the held code's
* fit is judged.
set trim_code = 0
foreach trim_bit 16 8 4 2 1
  let trim_apply = $trim_code + $trim_bit
  set trim_trial = $&trim_apply
  .include benches/include/trim_apply.inc
  ac lin 40 1meg 320meg
  let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
  .include benches/include/section_fit.inc
  let search_f0 = 1e6
  if fit_x2 > 0
    let search_f0 = fit_norm_hz/(1e6*sqrt(fit_x2))
  end
  echo "trim: code $trim_trial, f0 $&search_f0 MHz"
  if search_f0 < $target_mhz
    set trim_code = "$trim_trial"
  end
end

* keep the nearer of codes c and c+1
let trim_apply = $trim_code
.include benches/include/trim_apply.inc
ac lin 40 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include benches/include/section_fit.inc
let search_f0 = 1e6
if fit_x2 > 0
  let search_f0 = fit_norm_hz/(1e6*sqrt(fit_x2))
end
set trim_f0_low = "$&search_f0"
if $trim_code < 31
  let trim_apply = $trim_code + 1
  set trim_trial = $&trim_apply
  .include benches/include/trim_apply.inc
  ac lin 40 1meg 320meg
  let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
  .include benches/include/section_fit.inc
  let search_f0 = 1e6
  if fit_x2 > 0
    let search_f0 = fit_norm_hz/(1e6*sqrt(fit_x2))
  end
  echo "trim: code $trim_trial, f0 $&search_f0 MHz"
  let error_low = abs($trim_f0_low - $target_mhz)
  let error_high = abs(search_f0 - $target_mhz)
  if error_high < error_low
    set trim_code = "$trim_trial"
  end
end

* warn on a railed search
let trim_final = $trim_code
if trim_final = 0
  echo "warning: trim search ended on code 0, f0 may be above its target"
end
if trim_final = 31
  echo "warning: trim search ended on code 31, f0 may be below its target"
end

* hold the code at the run condition
option temp = $run_temp
alter vsupply dc = $run_vdd
set trim_high = $run_vdd
let trim_apply = $trim_code
.include benches/include/trim_apply.inc
echo "code = $&trim_final"

* fit the section at the held code
ac lin 40 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include benches/include/section_fit.inc
set q_value = $&section_q
echo "f3_mhz = $&section_f0_mhz"
echo "zero3_mhz = $&section_zero_mhz"

* conversion of the differential signal into output common mode
ac lin 1 256meg 256meg
let conversion_difference = abs(v(outp) - v(outn))
let conversion_common = abs(v(outp) + v(outn))/2
let conversion_db = db(conversion_difference) - db(conversion_common + 1e-15)
echo "conversion_db = $&conversion_db"
alter vsignal acmag = 0

* inner loop of half p
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = loop_drive
set loop_receiver = loop_gate
.include benches/include/loop_gain.inc
.include benches/include/phase_margin.inc
echo "crossover_mhz = $&margin_crossover_mhz"
echo "pm_deg = $&margin_deg"
echo "q = $q_value"
.endc
.end
