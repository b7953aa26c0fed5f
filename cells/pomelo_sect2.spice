* Section 2 folded biquad

.subckt pomelo_sect2_half vdd vss in x cross y nbias ncas pbias pcas pd pd_n

* input follower
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ drop under 10 mV at 0.3 mA
xfollower top in x x sky130_fd_pr__nfet_01v8 w=7 l=0.2 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ gm/I near 7, so m near 5 shrinks C2 against gm2, and Vgs takes up the level that section 1's longer M2 adds
xsink x nbias vss vss sky130_fd_pr__nfet_01v8 w=152 l=0.5 nf=38 ad=44.08 as=44.08 pd=326.04 ps=326.04 $ 38 units, IBN 0.97 mA; 11 units left for M1 keep the pbias to nbias drift from swinging I1

* cross-coupled feedback
* M2 runs at l=0.2 because at l=0.15 its gds is a third of gm1, carries
* most of the damping and moves Q2 from 1.29 to 2.35 over process; at
* l=0.2 gds is under 8 % of gm1 and m and n set Q2. A longer M2 lifts y
* and pushes the IBP source into triode at cold, low supply.
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84 $ gm/I near 14 and Vsg 0.91 V at tt, 27 units of IBP put m near 5

* output source
* The source has no cascode. A cascode on pcas needs about 0.35 V above y,
* and y sits near 1.47 V at ss, 1.71 V and -40 C, where the cascode fell into
* triode. The plain source needs only its Vdsat and the swing, and IBP moves
* by about 10 % per volt of vdd - y instead.
xswitch middle pd vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=27 ad=78.3 as=78.3 pd=555.66 ps=555.66 $ 27 unit headers
xsource y pbias middle vdd sky130_fd_pr__pfet_01v8 w=270 l=0.5 nf=27 ad=78.3 as=78.3 pd=555.66 ps=555.66 $ 27 units, IBP 0.71 mA at tt, so C2's current is near 15 % of it

* power-down clamps
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x

* filter capacitors
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=37.07 l=37.07 $ C1 2.8 pF, f2 placed against f1 and f3 in the whole filter
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=38.85 l=38.85 $ C2 3.0 pF, keeps Q 1.8 with C1

* estimated wire load
* The follower's isolated p-well is taken as 14 um by 6 um over deep n-well
* at vdd, 0.19 fF/um2 and 0.1 fF/um of edge at 1.5 V of reverse bias.
cwellx x vdd 20f
cwirex x vss 10f
cwirey y vss 10f
cwiretop top vss 2f
cwiremiddle middle vss 5f
.ends pomelo_sect2_half

.subckt pomelo_sect2 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
* y of each half follows the other half's input, so the half on inn drives outp.
xhalfp vdd vss inp xp xn outn nbias ncas pbias pcas pd pd_n pomelo_sect2_half
xhalfn vdd vss inn xn xp outp nbias ncas pbias pcas pd pd_n pomelo_sect2_half
.ends pomelo_sect2
