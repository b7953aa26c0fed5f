* Section 2 folded biquad

.subckt pomelo_sect2_half vdd vss in x cross y nbias ncas pbias pcas ncaslow pd pd_n

* input follower
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ drop under 10 mV at 0.3 mA
xfollower top in x x sky130_fd_pr__nfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ near M2's gm/I, so m holds within 3 % over process
* The sink is cascoded on ncaslow, as its line's diode is, so its drain sits
* at the diode's Vds however x moves with temperature, supply and process, and
* IBN keeps its ratio to IBP.
xsink sinkmiddle nbias vss vss sky130_fd_pr__nfet_01v8 w=528 l=0.5 nf=33 ad=153.12 as=153.12 pd=1075.14 ps=1075.14 $ 33 units of 16/0.5, IBN 0.76 mA against IBP 0.51 mA at tt, so M1 carries 0.25 mA
xsinkcascode x ncaslow sinkmiddle vss sky130_fd_pr__nfet_01v8 w=528 l=0.5 nf=33 ad=153.12 as=153.12 pd=1075.14 ps=1075.14 $ low density; the sink under it sits 6 to 32 mV above its Vdsat, as its line's diode does

* cross-coupled feedback
* M2 runs at l=0.2 because at l=0.15 its gds is a third of gm1, carries
* most of the damping and moves Q2 from 1.29 to 2.35 over process; at
* l=0.2 gds is under 8 % of gm1 and m and n set Q2. A longer M2 lifts y
* and pushes the IBP source into triode at cold, low supply.
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=320 l=0.2 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ gm/I near 14, Vsg 0.91 V at tt

* output source
* The source has no cascode. A cascode on pcas needs about 0.35 V above y,
* and y sits near 1.50 V at ss, 1.71 V and -40 C, where the cascode fell into
* triode. The plain source needs only its Vdsat and the swing, and IBP moves
* with vdd - y instead.
xswitch middle pd vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=21 ad=121.8 as=121.8 pd=852.18 ps=852.18 $ 21 unit headers
xsource y pbias middle vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=21 ad=121.8 as=121.8 pd=852.18 ps=852.18 $ 21 units of 20/0.5, IBP 0.50 mA at tt; the low Vdsat holds IBP at ss, 1.71 V

* power-down clamps
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x

* filter capacitors
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=35.29 l=35.29 $ C1 2.5 pF, f2 placed against f1 and f3 in the whole filter
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=41.57 l=41.57 $ C2 3.5 pF, keeps Q 1.81 with C1

* estimated wire load
* The follower's isolated p-well is taken as 14 um by 6 um over deep n-well
* at vdd, 0.19 fF/um2 and 0.1 fF/um of edge at 1.5 V of reverse bias.
cwellx x vdd 20f
cwirex x vss 10f
cwirey y vss 10f
cwiretop top vss 2f
cwiremiddle middle vss 5f
cwiresinkmiddle sinkmiddle vss 5f
.ends pomelo_sect2_half

.subckt pomelo_sect2 vdd vss inp inn outp outn nbias ncas pbias pcas ncaslow pd pd_n
* y of each half follows the other half's input, so the half on inn drives outp.
xhalfp vdd vss inp xp xn outn nbias ncas pbias pcas ncaslow pd pd_n pomelo_sect2_half
xhalfn vdd vss inn xn xp outp nbias ncas pbias pcas ncaslow pd pd_n pomelo_sect2_half
.ends pomelo_sect2
