* Section 1 power-down current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.param supply=1.89
.temp 85

* supplies, one per block for its current
vsect1 vdd1 0 {supply}
vsect2 vdd2 0 {supply}
vpd pd 0 {supply}
vpdn pd_n 0 0

* bias lines as pomelo_bias leaves them in power-down
* The n lines are taken to vss and the p lines to vdd, so every source and
* sink is off and the headers alone hold the supply.
vnbias1 nbias1 0 0
vnbias2 nbias2 0 0
vncas ncas 0 0
vpbias1 pbias1 0 {supply}
vpbias2 pbias2 0 {supply}
vpcas pcas 0 {supply}

* inputs at their common mode through 100 ohm
vinp sourcep 0 0.9
vinn sourcen 0 0.9
rinp sourcep inp 100
rinn sourcen inn 100

* both folded sections and an estimate of section 3's input
xsect1 vdd1 0 inp inn midp midn nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1
xsect2 vdd2 0 midp midn outp outn nbias2 ncas pbias2 pcas ncaslow pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1
save i(vsect1) @m.xsect1.xhalfp.xheader.msky130_fd_pr__pfet_01v8[id] @m.xsect1.xhalfp.xswitch.msky130_fd_pr__pfet_01v8[id] @m.xsect1.xhalfn.xheader.msky130_fd_pr__pfet_01v8[id] @m.xsect1.xhalfn.xswitch.msky130_fd_pr__pfet_01v8[id] midp midn outp outn xsect1.xp xsect1.xn

* currents once the clamps have settled
tran 100p 400n
meas tran supply_current avg i(vsect1) from=200n to=400n
meas tran follower_p avg @m.xsect1.xhalfp.xheader.msky130_fd_pr__pfet_01v8[id] from=200n to=400n
meas tran follower_n avg @m.xsect1.xhalfn.xheader.msky130_fd_pr__pfet_01v8[id] from=200n to=400n
meas tran source_p avg @m.xsect1.xhalfp.xswitch.msky130_fd_pr__pfet_01v8[id] from=200n to=400n
meas tran source_n avg @m.xsect1.xhalfn.xswitch.msky130_fd_pr__pfet_01v8[id] from=200n to=400n
let ipd_ua = -supply_current*1e6
let follower_ua = abs(follower_p + follower_n)*1e6
let source_ua = abs(source_p + source_n)*1e6
print ipd_ua follower_ua source_ua

* outputs and x held at vss
meas tran x_v find v(xsect1.xp) at=400n
meas tran output_v find v(midp) at=400n
print x_v output_v
.endc
.end
