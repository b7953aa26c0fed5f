* Pomelo model wake and tone
vsignal signal_difference 0 dc 0 ac 1 sin(0 0.2 80meg)
vpd pd_drive 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the gains at 240 MHz at the corner's temperature and supply
* The wake then runs at the same middle code as the tone.
let run_supply = @vsupply[dc]
set trim_high = $&run_supply
set model_condition = run
echo "parameter condition run"
echo "parameter vdd_v $trim_high"
set model_code = 16
.include benches/model/section_fits.inc

* release power-down with the input at rest
* The tone is off, so the output common mode carries no even-order ripple.
alter @vsignal[sin] = [ 0 0 80meg ]
save v(voutp) v(voutn)
tran 0.2n 250n 0 0.2n
linearize v(voutp) v(voutn)
let wake_common = (v(voutp) + v(voutn))/2
meas tran wake_powerdown find wake_common at=19n
meas tran wake_final avg wake_common from=200n to=250n
let wake_common_error = abs(wake_common - wake_final)
meas tran wake_settled when wake_common_error=0.01 cross=last
let wake_ns = 1e9*(wake_settled - 20.05e-9)
echo "parameter output_common_mode_v $&wake_final"
echo "parameter powerdown_output_v $&wake_powerdown"
echo "parameter wake_ns $&wake_ns"

* run 400 mVpp differential at 80 MHz at the middle code
* The record of 50 ns after 50 ns of settling holds 4 periods of the tone.
alter @vsignal[sin] = [ 0 0.2 80meg ]
alter @vpd[pwl] = [ 0 0 1n 0 ]
set model_code = 16
let trim_apply = $model_code
.include benches/include/trim_apply.inc
save v(vinp) v(vinn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n) v(voutp) v(voutn)
tran 20p 100n 50n 20p
linearize v(vinp) v(vinn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n) v(voutp) v(voutn)
let tone_input = v(vinp) - v(vinn)
let tone_mid1 = v(xdut.mid1p) - v(xdut.mid1n)
let tone_mid2 = v(xdut.mid2p) - v(xdut.mid2n)
let tone_output = v(voutp) - v(voutn)
wrdata $model_dir/tone_80.txt tone_input tone_mid1 tone_mid2 tone_output
echo "parameter tone_code $model_code"
echo "parameter done"
.endc
