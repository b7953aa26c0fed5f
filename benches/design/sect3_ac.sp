* Section 3 pole frequency, Q and operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect3.spice
.param supply=1.8
.param common=1.10
.temp 27

* supplies, one per block for its current
vsect3 vdd3 0 {supply}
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

* section 2 output stand-in through 100 ohm
vinp sourcep 0 dc {common} ac 0.5
vinn sourcen 0 dc {common} ac -0.5
rinp sourcep inp 100
rinn sourcen inn 100

* section 3 with its output load
xsect3 vdd3 0 inp inn outp outn nbias ncas pbias pcas pd pd_n pomelo_sect3
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
set ngbehavior=hsa

* operating point
op
let idd_ma = -i(vsect3)*1e3
let i1_ua = @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[id]*1e6
let i2_ua = abs(@m.xsect3.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[id])*1e6
let i7_ua = @m.xsect3.xhalfp.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
let gm1 = @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gm]
let gm2 = @m.xsect3.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[gm]
let gds1 = @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gds]
let gds4 = @m.xsect3.xhalfp.xsource.msky130_fd_pr__pfet_01v8[gds]
let gmcas = @m.xsect3.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[gm]
let gdscas = @m.xsect3.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[gds]
let gd = gds1 + gds4*gdscas/(gmcas + gdscas + gds4)
let gm2_over_gd = gm2/gd
let gm1_over_i = gm1/(i1_ua*1e-6)
let o_v = v(outp)
let d_v = v(xsect3.dp)
let d_minus_o = d_v - o_v
let vgs1 = v(inp) - o_v
let m1_margin = d_minus_o - @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat]
let m7_margin = o_v - @m.xsect3.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let m4_margin = abs(@m.xsect3.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsect3.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = abs(@m.xsect3.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsect3.xhalfp.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
let m2_margin = abs(@m.xsect3.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsect3.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat])
let gds2 = @m.xsect3.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[gds]
let gds7 = @m.xsect3.xhalfp.xsink.msky130_fd_pr__nfet_01v8[gds]
print gds1 gds2 gds7
print idd_ma i1_ua i2_ua i7_ua gm1 gm2 gm1_over_i gd gm2_over_gd
print o_v d_v d_minus_o vgs1 m1_margin m7_margin m4_margin cascode_margin m2_margin

* f0 and Q from the response at 0.8 f0
ac lin 3 100k 205.2meg
let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
set section_zero = 1
.include ../include/section_fit.inc
let dc_gain = abs(section_response[0])
let dc_gain_db = db(section_response[0])
let zero_mhz = section_q*section_f0_mhz
print section_f0_mhz section_q zero_mhz dc_gain dc_gain_db

* response peak
ac dec 200 10meg 5g
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac peak_db max gain_db
meas ac peak_freq when gain_db=peak_db
let peak_mhz = peak_freq/1e6
print peak_db peak_mhz
.endc
.end
