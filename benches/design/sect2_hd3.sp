* Section 2 HD3 share at the filter output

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
.param drive_gain=1

* 400 mVpp differential at 80 MHz
vsignal signal 0 dc 0 ac 1 sin(0 0.2 80meg)

* ideal section 1 on the common mode of a quiet one
* The quiet copy sets section 2's input level and, from its gain near DC,
* the tone level that a real section 1 would deliver.
vquietp quietp_in 0 dc 0.9 ac 0.5
vquietn quietn_in 0 dc 0.9 ac -0.5
xquiet vdd1 0 quietp_in quietn_in quietp quietn nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1
rideal1 signal ideal1_middle 2328.9
lideal1 ideal1_middle ideal1_out 2.5079u
cideal1 ideal1_out 0 1p
bdrivep midp 0 v = (v(quietp) + v(quietn))/2 + {drive_gain/2}*v(ideal1_out)
bdriven midn 0 v = (v(quietp) + v(quietn))/2 - {drive_gain/2}*v(ideal1_out)

* section 2 loaded by an estimate of section 3's input
xsect2 vdd2 0 midp midn outp outn nbias2 ncas pbias2 pcas ncaslow pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

* ideal section 3 behind section 2
eideal3 ideal3_drive 0 outp outn 1
rideal3 ideal3_drive ideal3_middle 95.313
lideal3 ideal3_middle filter_out 385.00n
cideal3 filter_out 0 1p

.control
set num_threads=1

* gain of the quiet section 1 near DC
ac lin 1 100k 100k
let section1_gain = mag(v(quietp) - v(quietn))
print section1_gain
alterparam drive_gain = $&section1_gain
reset

* saturation voltages at rest
op
let sink_vdsat = @m.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let source_vdsat = abs(@m.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_vdsat = abs(@m.xsect2.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
let feedback_vdsat = abs(@m.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat])
set operating_point = $curplot

* tone over the last 100 ns
save filter_out xsect2.xp outn xsect2.xhalfp.rail xsect2.xhalfp.middle vdd2
tran 10p 150n 50n 10p
linearize filter_out xsect2.xp outn xsect2.xhalfp.rail xsect2.xhalfp.middle vdd2
let tone_signal = v(filter_out)
set tone_frequency = 80e6
.include ../include/tone_amplitude.inc
let fundamental = tone_amplitude
set tone_frequency = 240e6
.include ../include/tone_amplitude.inc
let hd3_dbc = 20*log10(tone_amplitude/fundamental)
print hd3_dbc

* smallest Vds of each source and sink, less its saturation voltage
let sink_vds_min = minimum(v(xsect2.xp))
let switch_vds_min = minimum(v(vdd2) - v(xsect2.xhalfp.rail))
let source_vds_min = minimum(v(xsect2.xhalfp.rail) - v(xsect2.xhalfp.middle))
let cascode_vds_min = minimum(v(xsect2.xhalfp.middle) - v(outn))
let feedback_vds_min = minimum(v(outn) - v(xsect2.xp))
let sink_margin = sink_vds_min - {$operating_point}.sink_vdsat
let source_margin = source_vds_min - {$operating_point}.source_vdsat
let cascode_margin = cascode_vds_min - {$operating_point}.cascode_vdsat
let feedback_margin = feedback_vds_min - {$operating_point}.feedback_vdsat
print sink_vds_min sink_margin switch_vds_min source_vds_min source_margin
print cascode_vds_min cascode_margin feedback_vds_min feedback_margin
.endc
.end
