* Section 2 pole frequency, Q and operating point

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
vinp sourcep 0 dc 0.9 ac 0.5
vinn sourcen 0 dc 0.9 ac -0.5
rinp sourcep inp 100
rinn sourcen inn 100

* section 2 driven by section 1, loaded by an estimate of section 3's input
xsect1 vdd1 0 inp inn midp midn nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1
xsect2 vdd2 0 midp midn outp outn nbias2 ncas pbias2 pcas ncaslow pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1

* supply current from a quiet transient
tran 50p 40n
meas tran idd_ma avg i(vsect2) from=20n to=40n
let idd_ma = -idd_ma*1e3
print idd_ma

* operating point of one half
op
let i1_ua = @m.xsect2.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[id]*1e6
let ibp_ua = abs(@m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[id])*1e6
let ibn_ua = @m.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
let gm1_ms = @m.xsect2.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm2_ms = @m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[gm]*1e3
let m = gm2_ms/gm1_ms
let gm1_over_i1 = gm1_ms*1e3/i1_ua
let gm2_over_i2 = gm2_ms*1e3/ibp_ua
let x_v = v(xsect2.xp)
let y_v = v(outn)
let input_cm = (v(midp) + v(midn))/2
let output_cm = (v(outp) + v(outn))/2
let vgs1 = v(midp) - x_v
let vsg2 = abs(@m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vgs])
print i1_ua ibp_ua ibn_ua gm1_ms gm2_ms m gm1_over_i1 gm2_over_i2

* conductances that damp the pole pair
let gds1_ms = @m.xsect2.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gds]*1e3
let gds2_ms = @m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[gds]*1e3
let gdsn_ms = @m.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[gds]*1e3
let gdsp_ms = @m.xsect2.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[gds]*1e3
let gds2_over_gm1 = gds2_ms/gm1_ms
print gds1_ms gds2_ms gdsn_ms gdsp_ms gds2_over_gm1
print x_v y_v input_cm output_cm vgs1 vsg2

* headroom of every source and sink in the signal path
let sink_vds = @m.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vds]
let sink_vdsat = @m.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = sink_vds - sink_vdsat
let switch_vds = abs(@m.xsect2.xhalfp.xswitch.msky130_fd_pr__pfet_01v8[vds])
let source_vds = abs(@m.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vds])
let source_vdsat = abs(@m.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let source_margin = source_vds - source_vdsat
let cascode_vds = abs(@m.xsect2.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[vds])
let cascode_vdsat = abs(@m.xsect2.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = cascode_vds - cascode_vdsat
let feedback_vds = abs(@m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vds])
let feedback_vdsat = abs(@m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat])
let feedback_margin = feedback_vds - feedback_vdsat
print sink_vds sink_vdsat sink_margin switch_vds source_vds source_vdsat source_margin
print cascode_vds cascode_vdsat cascode_margin
print feedback_vds feedback_vdsat feedback_margin

* gain near DC
ac lin 1 100k 100k
let h = (v(outp) - v(outn))/(v(midp) - v(midn))
let dc_gain = mag(h)
set reference = $curplot

* f0 and Q from one point at 0.8 f0
ac lin 1 155.84meg 155.84meg
let hn = ((v(outp) - v(outn))/(v(midp) - v(midn)))/{$reference}.h
let r = 1/hn
let w = 2*pi*155.84e6
let w0 = w/sqrt(1 - real(r))
let f0_mhz = w0/(2*pi)/1e6
let q = w/(w0*imag(r))
let dc_gain = {$reference}.dc_gain
print f0_mhz q dc_gain
.endc
.end
