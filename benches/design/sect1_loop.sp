* Section 1 ring margin

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.param supply=1.8
.param unit1=25u
.param unit2=25u
.param k1n=1
.param k1p=1
.param k2n=1
.param k2p=1
.temp 27

* supplies, one per block for its current
vsect1 vdd1 0 {supply}
vsect2 vdd2 0 {supply}
vbias vbias 0 {supply}
vpd pd 0 0
vpdn pd_n 0 {supply}

* bias stand-in for pomelo_bias, a bench fixture only
* Each reference unit sits under a cascode on ncas or pcas, so it carries
* exactly the unit current at the Vds that a cascoded copy sees.
vnlift nlift 0 0.22
bncas vbias ncas i = {unit2}*((temper + 273.15)/300.15)^{k2n}
xncas ncas ncas nlift 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vplift vbias plift 0.22
bpcas pcas 0 i = {unit2}*((temper + 273.15)/300.15)^{k2p}
xpcas pcas pcas plift vbias sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
bnbias1 vbias nbias1 i = {unit1}*((temper + 273.15)/300.15)^{k1n}
xnreference1 nmiddle1 nbias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncascode1 nbias1 ncas nmiddle1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
bpbias1 pbias1 0 i = {unit1}*((temper + 273.15)/300.15)^{k1p}
xpswitch1 prail1 pd vbias vbias sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpreference1 pmiddle1 pbias1 prail1 vbias sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode1 pbias1 pcas pmiddle1 vbias sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* section 2 sink cascode level, a stand-in near the bias block's 0.8 V
vncaslow ncaslow 0 0.8
bnbias2 vbias nbias2 i = {unit2}*((temper + 273.15)/300.15)^{k2n}
xnreference2 nmiddle2 nbias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncascode2 nbias2 ncas nmiddle2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
bpbias2 pbias2 0 i = {unit2}*((temper + 273.15)/300.15)^{k2p}
xpswitch2 prail2 pd vbias vbias sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpreference2 pmiddle2 pbias2 prail2 vbias sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcascode2 pbias2 pcas pmiddle2 vbias sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs through 100 ohm
vinp sourcep 0 0.9
vinn sourcen 0 0.9
rinp sourcep inp 100
rinn sourcen inn 100

* section 1 with the cross-connection from x_a to cross_b broken
xhalfa vdd1 0 inp x_a x_b midn nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1_half
xhalfb vdd1 0 inn x_b cross_b midp nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1_half
vloop cross_b x_a dc 0 ac 0
iloop 0 cross_b dc 0 ac 0

* section 2 as load
xsect2 vdd2 0 midp midn outp outn nbias2 ncas pbias2 pcas ncaslow pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = x_a
set loop_receiver = cross_b
.include ../include/loop_gain.inc

* margin where the ring turns to positive feedback
.include ../include/ring_margin.inc
print ring_margin
.endc
.end
