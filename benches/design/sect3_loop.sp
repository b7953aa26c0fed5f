* Section 3 inner loop margin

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

* section 3 with d of the plus half broken from its M2 gate
* The series source is a short and the shunt source open until the loop is
* measured, so the operating point is that of the closed cell.
xhalfp vdd3 0 inp outp dp gatep nbias ncas pbias pcas pd pd_n pomelo_sect3_half
xhalfn vdd3 0 inn outn dn dn nbias ncas pbias pcas pd pd_n pomelo_sect3_half
vloop gatep dp dc 0 ac 0
iloop 0 gatep dc 0 ac 0
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
set ngbehavior=hsa

* trim the unit current at 27 C and 1.8 V
set f0_target = 256.5
.include sect3_trim.inc

set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = dp
set loop_receiver = gatep

* margin over supply and temperature at a held unit current
foreach supply 1.71 1.8 1.89
  foreach celsius -40 27 85
    alterparam supply = $supply
    alterparam unit = $trimmed_unit
    reset
    option temp = $celsius
    alter vinp acmag = 0
    alter vinn acmag = 0
    .include ../include/loop_gain.inc
    .include ../include/phase_margin.inc
    let gain_1meg_db = db(loop_gain[0])
    echo "loop supply $supply temp $celsius unit $trimmed_unit margin_deg $&margin_deg crossover_mhz $&margin_crossover_mhz gain_1meg_db $&gain_1meg_db"
  end
end
.endc
.end
