* Follower gm against temperature at PTAT current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* nfet follower
vdrainn drainn 0 1.8
vgaten gaten 0 0.9
xn drainn gaten sourcen sourcen sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section follower size
bsinkn sourcen 0 i = 150u * (temper + 273.15) / 300.15

* pfet follower
vdrainp drainp 0 0.2
vgatep gatep 0 0.9
vtop top 0 1.8
xp drainp gatep sourcep sourcep sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ section follower size
bsourcep top sourcep i = 150u * (temper + 273.15) / 300.15

.save v(sourcen) v(sourcep) @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gm]

.control
set num_threads=1
set ngbehavior=hsa
set width=200
dc temp -40 85 12.5

* normalize to 27 C
let gmn = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let gmp = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let ratio = gmp / gmn
meas dc gmn27 find gmn at=27
meas dc gmp27 find gmp at=27
let gmn_rel = gmn / gmn27
let gmp_rel = gmp / gmp27
let ratio_rel = ratio / (gmp27 / gmn27)
let vgsn = 0.9 - v(sourcen)
let vsgp = v(sourcep) - 0.9
let gmn_ms = gmn * 1e3
let gmp_ms = gmp * 1e3

* print the table
print gmn_ms gmp_ms ratio vgsn vsgp gmn_rel gmp_rel ratio_rel
.endc
.end
