* Bandwidth against reference current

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

* extra reference current on top of the bench's 50 uA
iextra 0 iref dc 0

.control
set num_threads=1
set trim_high = 1.8
let trim_apply = 16
.include ../include/trim_apply.inc

* sweep the reference from 30 to 70 uA at code 16
foreach extra_ua -20 -10 0 10 20
  let extra_current = $extra_ua*1e-6
  alter iextra dc = $&extra_current
  ac dec 200 1meg 2g
  .include ../include/ac_figures.inc
  echo "exponent extra_ua $extra_ua bw_mhz $&response_bw_mhz"
end
.endc
.end
