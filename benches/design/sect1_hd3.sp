* Section 1 HD3 share at the filter output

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

* 400 mVpp differential at 80 MHz through 100 ohm
vinp sourcep 0 dc 0.9 sin(0.9 0.1 80meg)
vinn sourcen 0 dc 0.9 sin(0.9 -0.1 80meg)
rinp sourcep inp 100
rinn sourcen inn 100

* section 1 loaded by section 2 and an estimate of section 3's input
xsect1 vdd1 0 inp inn midp midn nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1
xsect2 vdd2 0 midp midn outp outn nbias2 ncas pbias2 pcas ncaslow pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

* ideal sections 2 and 3 behind section 1
* Exact RLC biquads stand in for the later sections, so the output holds
* section 1's distortion alone, lifted as the filter lifts it.
eideal2 ideal2_drive 0 midp midn 1
rideal2 ideal2_drive ideal2_middle 451.39
lideal2 ideal2_middle ideal2_out 667.52n
cideal2 ideal2_out 0 1p
eideal3 ideal3_drive 0 ideal2_out 0 1
rideal3 ideal3_drive ideal3_middle 95.313
lideal3 ideal3_middle filter_out 385.00n
cideal3 filter_out 0 1p

.control
set num_threads=1

* saturation voltages at rest
op
let sink_vdsat = @m.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let source_vdsat = abs(@m.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let feedback_vdsat = abs(@m.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat])
set operating_point = $curplot

* tone over the last 100 ns
save filter_out xsect1.xp midn xsect1.xhalfp.rail vdd1
tran 10p 150n 50n 10p
linearize filter_out xsect1.xp midn xsect1.xhalfp.rail vdd1
let tone_signal = v(filter_out)
set tone_frequency = 80e6
.include ../include/tone_amplitude.inc
let fundamental = tone_amplitude
set tone_frequency = 240e6
.include ../include/tone_amplitude.inc
let hd3_dbc = 20*log10(tone_amplitude/fundamental)
print hd3_dbc

* smallest Vds of each source and sink, less its saturation voltage
let sink_vds_min = minimum(v(xsect1.xp))
let switch_vds_min = minimum(v(vdd1) - v(xsect1.xhalfp.rail))
let source_vds_min = minimum(v(xsect1.xhalfp.rail) - v(midn))
let feedback_vds_min = minimum(v(midn) - v(xsect1.xp))
let sink_margin = sink_vds_min - {$operating_point}.sink_vdsat
let source_margin = source_vds_min - {$operating_point}.source_vdsat
let feedback_margin = feedback_vds_min - {$operating_point}.feedback_vdsat
print sink_vds_min sink_margin switch_vds_min source_vds_min source_margin feedback_vds_min feedback_margin
.endc
.end
