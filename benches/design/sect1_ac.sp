* Section 1 pole frequency, Q and operating point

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
vinp sourcep 0 dc 0.9 ac 0.5
vinn sourcen 0 dc 0.9 ac -0.5
rinp sourcep inp 100
rinn sourcen inn 100

* section 1 loaded by section 2
xsect1 vdd1 0 inp inn midp midn nbias ncas pbias pcas pd pd_n pomelo_sect1
xsect2 vdd2 0 midp midn outp outn nbias ncas pbias pcas pd pd_n pomelo_sect2
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1
set ngbehavior=hsa

* operating point
op
let idd_ma = -i(vsect1)*1e3
let i1_ua = @m.xsect1.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[id]*1e6
let ibp_ua = abs(@m.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[id])*1e6
let ibn_ua = @m.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
let gm1 = @m.xsect1.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gm]
let gm2 = @m.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[gm]
let m = gm2/gm1
let gm1_over_i = gm1/(i1_ua*1e-6)
let x_v = v(xsect1.xp)
let y_v = v(midn)
let vgs1 = v(inp) - x_v
let sink_margin = x_v - @m.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let source_margin = abs(@m.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let feedback_margin = abs(@m.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat])
print idd_ma i1_ua ibp_ua ibn_ua gm1 gm2 m gm1_over_i
print x_v y_v vgs1 sink_margin source_margin feedback_margin

* reference gain at 100 kHz
ac lin 1 100k 100k
let h = (v(midp) - v(midn))/(v(inp) - v(inn))
let hdc = mag(h)
set reference = $curplot

* f0 and Q from one point at 0.8 f0
ac lin 1 80.4meg 80.4meg
let hn = ((v(midp) - v(midn))/(v(inp) - v(inn)))/{$reference}.h
let r = 1/hn
let w = 2*pi*80.4e6
let w0 = w/sqrt(1 - real(r))
let f0_mhz = w0/(2*pi)/1e6
let q = w/(w0*imag(r))
let dc_gain = {$reference}.hdc
let n = (52.65 + 0.15)^2/(74.5 + 0.15)^2
print f0_mhz q n dc_gain
.endc
.end
