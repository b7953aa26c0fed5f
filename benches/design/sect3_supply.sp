* Section 3 supply current, active and in power-down

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect3.spice
.param supply=1.8 common=1.25 unit=25u slope=1
.temp 27

* supplies, one per block for its current
vsect3 vdd3 0 {supply}
vbias vddb 0 {supply}

* power-down from low to high at 20 ns through 100 ohm
* The complement stands in for the one pomelo_bias makes.
vpddrive pddrive 0 pwl(0 0 20n 0 20.1n {supply})
rpd pddrive pd 100
bpdn pd_n 0 v = {supply} - v(pd)

* bias stand-in for pomelo_bias, a bench fixture only
* In power-down the reference currents stop and the lines are pulled to
* their off rails, as pomelo_bias does.
bnbias vddb nbias i = {unit}*((temper + 273.15)/300.15)^{slope}*(1 - v(pd)/{supply})
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbiasoff nbias pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
bncas ncas 0 v = v(nbias) + 0.23
bpbias pbias 0 i = {unit}*((temper + 273.15)/300.15)^{slope}*(1 - v(pd)/{supply})
xpbiasswitch pbiasrail pd vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias pbias pbias pbiasrail vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbiasoff pbias pd_n vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpcas pcas 0 v = v(pbias) - 0.23

* section 2 output stand-in through 100 ohm, pulled to vss in power-down
vinp sourcep 0 pwl(0 {common} 20n {common} 20.1n 0)
vinn sourcen 0 pwl(0 {common} 20n {common} 20.1n 0)
rinp sourcep inp 100
rinn sourcen inn 100

* section 3 with its output load
xsect3 vdd3 0 inp inn outp outn dp dn dp dn nbias ncas pbias pcas pd pd_n pomelo_sect3
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
set ngbehavior=hsa

* current at typical and at the fast end of supply and temperature
set supplies = ( 1.8 1.89 )
set temperatures = ( 27 85 )
foreach index 1 2
  set supply = $supplies[$index]
  set celsius = $temperatures[$index]
  alterparam supply = $supply
  reset
  option temp = $celsius
  tran 10p 300n
  let idd = -i(vsect3)
  meas tran active_a avg idd from=10n to=20n
  meas tran powerdown_a avg idd from=250n to=300n
  let active_ma = active_a*1e3
  let powerdown_ua = powerdown_a*1e6
  meas tran d_end find v(dp) at=300n
  meas tran o_end find v(outp) at=300n
  meas tran middled_end find v(xsect3.xhalfp.middled) at=300n
  meas tran middleo_end find v(xsect3.xhalfp.middleo) at=300n
  meas tran railsource_end find v(xsect3.xhalfp.railsource) at=300n
  meas tran railoutput_end find v(xsect3.xhalfp.railoutput) at=300n
  echo "supply $supply temp $celsius active_ma $&active_ma powerdown_ua $&powerdown_ua"
  echo "powerdown nodes d $&d_end o $&o_end middled $&middled_end middleo $&middleo_end railsource $&railsource_end railoutput $&railoutput_end"
end
.endc
.end
