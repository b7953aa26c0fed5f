* Production trim search
* The search runs at 27 C and 1.8 V whatever the run's own condition, as on
* the tester, and then holds the code at the run's supply and temperature.

* remember the run condition
set trim_run_temp = 27
if $?temp
  set trim_run_temp = $temp
end
let trim_run_supply = @vsupply[dc]
set trim_run_vdd = $&trim_run_supply

* move to the trim condition
option temp = 27
alter vsupply dc = 1.8
set trim_high = 1.8

* set each bit from the top while the bandwidth stays below 264 MHz
set trim_code = 0
foreach trim_bit 16 8 4 2 1
  let trim_apply = $trim_code + $trim_bit
  set trim_trial = $&trim_apply
  .include benches/include/trim_apply.inc
  ac lin 3 10meg 264meg
  let trim_gain = db(v(voutp) - v(voutn))
  let trim_drop = trim_gain[0] - trim_gain[2]
  if trim_drop > 3
    set trim_code = "$trim_trial"
  end
end

* keep the nearer of codes c and c+1
let trim_apply = $trim_code
.include benches/include/trim_apply.inc
ac lin 3 10meg 264meg
let trim_gain = db(v(voutp) - v(voutn))
let trim_error = abs(trim_gain[0] - trim_gain[2] - 3)
set trim_error_low = $&trim_error
if $trim_code < 31
  let trim_apply = $trim_code + 1
  set trim_trial = $&trim_apply
  .include benches/include/trim_apply.inc
  ac lin 3 10meg 264meg
  let trim_gain = db(v(voutp) - v(voutn))
  let trim_error = abs(trim_gain[0] - trim_gain[2] - 3)
  if trim_error < $trim_error_low
    set trim_code = "$trim_trial"
  end
end

* warn on a railed search
let trim_final = $trim_code
if trim_final = 0
  echo "warning: trim search ended on code 0, the bandwidth may be above its target"
end
if trim_final = 31
  echo "warning: trim search ended on code 31, the bandwidth may be below its target"
end

* hold the code at the run condition
option temp = $trim_run_temp
alter vsupply dc = $trim_run_vdd
set trim_high = $trim_run_vdd
let trim_apply = $trim_code
.include benches/include/trim_apply.inc
echo "code = $&trim_final"
