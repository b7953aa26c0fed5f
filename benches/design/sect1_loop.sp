* Section 1 ring margin

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.param supply=1.8
.temp 27

* supplies, one per block for its current
vsect1 vdd1 0 {supply}
vsect2 vdd2 0 {supply}
vbias vddb 0 {supply}
vpd pd 0 0
vpdn pd_n 0 {supply}

* bias stand-in for pomelo_bias, a bench fixture only
inbias vddb nbias 25u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
incas vddb ncas 25u
xncas ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipbias pbias 0 25u
xpbias pbias pbias vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipcas pcas 0 25u
xpcas pcas pcas vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs through 100 ohm
vinp sourcep 0 0.9
vinn sourcen 0 0.9
rinp sourcep inp 100
rinn sourcen inn 100

* section 1 with the cross-connection from x_a to cross_b broken
xhalfa vdd1 0 inp x_a x_b midn nbias ncas pbias pcas pd pd_n pomelo_sect1_half
xhalfb vdd1 0 inn x_b cross_b midp nbias ncas pbias pcas pd pd_n pomelo_sect1_half
vloop cross_b x_a dc 0 ac 0
iloop 0 cross_b dc 0 ac 0

* section 2 as load
xsect2 vdd2 0 midp midn outp outn nbias ncas pbias pcas pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1
set ngbehavior=hsa
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = x_a
set loop_receiver = cross_b
.include ../include/loop_gain.inc

* margin where the phase crosses 180 degrees
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac gain_1meg_db find gain_db at=1meg
meas ac phase_1meg find phase_deg at=1meg
meas ac f_cross when phase_deg=180
meas ac gain_cross_db find gain_db when phase_deg=180
let ring_margin_db = -gain_cross_db
let f_cross_mhz = f_cross/1e6
print ring_margin_db f_cross_mhz
.endc
.end
