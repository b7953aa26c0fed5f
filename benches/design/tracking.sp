* Section f0 against code and temperature

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_bias.spice
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.include ../../cells/pomelo_sect3.spice
.include ../../cells/pomelo_lpf.spice
.param vdd=1.8
.include ../include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1
set trim_high = 1.8

* fit each section at codes 3, 14 and 28 and three temperatures
foreach trim_temp -40 27 85
  option temp = $trim_temp
  foreach trim_apply_code 3 14 28
    let trim_apply = $trim_apply_code
    set f1_value = none
    set q1_value = none
    set f2_value = none
    set q2_value = none
    .include ../include/trim_apply.inc

    * Scale each fit band with the code, and fit section 2 below section 3's
    * input peak.
    let band_scale = ((18 + trim_apply)/34)^0.6
    let band_one = 150e6*band_scale
    let band_two = 210e6*band_scale
    let band_three = 320e6*band_scale
    ac lin 40 1meg $&band_one
    let section_response = (v(xdut.mid1p) - v(xdut.mid1n))/(v(vinp) - v(vinn))
    .include ../include/section_fit.inc
    set f1_value = $&section_f0_mhz
    set q1_value = $&section_q
    ac lin 40 1meg $&band_two
    let section_response = (v(xdut.mid2p) - v(xdut.mid2n))/(v(xdut.mid1p) - v(xdut.mid1n))
    .include ../include/section_fit.inc
    set f2_value = $&section_f0_mhz
    set q2_value = $&section_q
    ac lin 40 1meg $&band_three
    let section_response = (v(voutp) - v(voutn))/(v(xdut.mid2p) - v(xdut.mid2n))
    .include ../include/section_fit.inc
    echo "tracking temp $trim_temp code $trim_apply_code f1 $f1_value q1 $q1_value f2 $f2_value q2 $q2_value f3 $&section_f0_mhz q3 $&section_q"
  end
end
.endc
.end
