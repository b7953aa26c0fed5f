* Follower gm against temperature at PTAT current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* section 1 input follower
vdrain1 drain1 0 1.8
vgate1 gate1 0 0.9
xfollower1 drain1 gate1 source1 source1 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
bsink1 source1 0 i = 290u*(temper + 273.15)/300.15

* section 2 input follower
vdrain2 drain2 0 1.8
vgate2 gate2 0 1.1
xfollower2 drain2 gate2 source2 source2 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
bsink2 source2 0 i = 320u*(temper + 273.15)/300.15

* section 1 feedback pfet
vdrain3 drain3 0 0.3
vgate3 gate3 0 0.3
xfeedback1 drain3 gate3 source3 source3 sky130_fd_pr__pfet_01v8 w=400 l=0.18 nf=40 ad=116 as=116 pd=823.2 ps=823.2
bsource3 top3 source3 i = 300u*(temper + 273.15)/300.15
vtop3 top3 0 1.8

.save @m.xfollower1.msky130_fd_pr__nfet_01v8[gm] @m.xfollower2.msky130_fd_pr__nfet_01v8[gm] @m.xfeedback1.msky130_fd_pr__pfet_01v8[gm]

.control
set num_threads=1
dc temp -40 85 12.5

* normalise to 27 C
let gmn1 = @m.xfollower1.msky130_fd_pr__nfet_01v8[gm]
let gmn2 = @m.xfollower2.msky130_fd_pr__nfet_01v8[gm]
let gmp1 = @m.xfeedback1.msky130_fd_pr__pfet_01v8[gm]
meas dc gmn1_27 find gmn1 at=27
meas dc gmn2_27 find gmn2 at=27
meas dc gmp1_27 find gmp1 at=27
let sect1_n = gmn1/gmn1_27
let sect2_n = gmn2/gmn2_27
let sect1_p = gmp1/gmp1_27
let sect1_m = gmp1/gmn1
let sect1_m_rel = sect1_m/(gmp1_27/gmn1_27)
print sect1_n sect2_n sect1_p sect1_m sect1_m_rel
.endc
.end
