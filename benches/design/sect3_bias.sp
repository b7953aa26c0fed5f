* Section 3 bias current and temperature law

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect3.spice
.param supply=1.8 common=1.25 unit=25u slope=1
.temp 27

* supplies, one per block for its current
vsect3 vdd3 0 {supply}
vbias vddb 0 {supply}
vpd pd 0 0
vpdn pd_n 0 {supply}

* bias stand-in for pomelo_bias, a bench fixture only
* Each cascode line sits 0.23 V inside its bias line, so a unit keeps about
* 0.23 V of Vds under a cascode of its own density.
bnbias vddb nbias i = {unit}*((temper + 273.15)/300.15)^{slope}
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
bncas ncas 0 v = v(nbias) + 0.23
bpbias pbias 0 i = {unit}*((temper + 273.15)/300.15)^{slope}
xpbiasswitch pbiasrail pd vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias pbias pbias pbiasrail vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
bpcas pcas 0 v = v(pbias) - 0.23

* section 2 output stand-in through 100 ohm
vinp sourcep 0 dc {common} ac 0.5
vinn sourcen 0 dc {common} ac -0.5
rinp sourcep inp 100
rinn sourcen inn 100

* section 3 with its output load
xsect3 vdd3 0 inp inn outp outn dp dn dp dn nbias ncas pbias pcas pd pd_n pomelo_sect3
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
set ngbehavior=hsa

* f0 and Q over the unit current at 27 C and 1.8 V
alterparam unit = 15e-6
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "unit 15e-6 f0_mhz $&section_f0_mhz q $&section_q"
set f0_unit_low = $&section_f0_mhz

alterparam unit = 25e-6
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "unit 25e-6 f0_mhz $&section_f0_mhz q $&section_q"
set f0_unit_nominal = $&section_f0_mhz

alterparam unit = 40e-6
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "unit 40e-6 f0_mhz $&section_f0_mhz q $&section_q"
set f0_unit_high = $&section_f0_mhz

let exponent = ln($f0_unit_high/$f0_unit_low)/ln(40/15)
echo "f0 exponent from 15 to 40 uA = $&exponent"

* f0 over temperature at 25 uA for two slopes of the unit current
alterparam unit = 25e-6
alterparam slope = 1
reset
option temp = -40
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1 temp -40 f0_mhz $&section_f0_mhz q $&section_q"
set f0_one_cold = $&section_f0_mhz

alterparam slope = 1
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1 temp 27 f0_mhz $&section_f0_mhz q $&section_q"
set f0_one_room = $&section_f0_mhz

alterparam slope = 1
reset
option temp = 85
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1 temp 85 f0_mhz $&section_f0_mhz q $&section_q"
set f0_one_hot = $&section_f0_mhz

alterparam slope = 1.5
reset
option temp = -40
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1.5 temp -40 f0_mhz $&section_f0_mhz q $&section_q"
set f0_steeper_cold = $&section_f0_mhz

alterparam slope = 1.5
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1.5 temp 27 f0_mhz $&section_f0_mhz q $&section_q"
set f0_steeper_room = $&section_f0_mhz

alterparam slope = 1.5
reset
option temp = 85
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "slope 1.5 temp 85 f0_mhz $&section_f0_mhz q $&section_q"
set f0_steeper_hot = $&section_f0_mhz

* solve for the slope that gives the same f0 at -40 and 85 C
* The log ratio of the two ends is taken as linear in the slope.
let drift_one = ln($f0_one_hot/$f0_one_cold)
let drift_steeper = ln($f0_steeper_hot/$f0_steeper_cold)
let flat_slope = 1 - drift_one*0.5/(drift_steeper - drift_one)
echo "slope for flat f0 = $&flat_slope"
set flat_slope = $&flat_slope

* check f0 and Q with that slope
alterparam slope = $flat_slope
reset
option temp = -40
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "flat slope $flat_slope temp -40 f0_mhz $&section_f0_mhz q $&section_q"
set f0_flat_cold = $&section_f0_mhz

alterparam slope = $flat_slope
reset
option temp = 27
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "flat slope $flat_slope temp 27 f0_mhz $&section_f0_mhz q $&section_q"
set f0_flat_room = $&section_f0_mhz

alterparam slope = $flat_slope
reset
option temp = 85
ac lin 60 1meg 320meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
.include ../include/section_fit.inc
echo "flat slope $flat_slope temp 85 f0_mhz $&section_f0_mhz q $&section_q"
set f0_flat_hot = $&section_f0_mhz
.endc
.end
