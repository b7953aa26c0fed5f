* Section 2 folded biquad

.subckt pomelo_sect2_half vdd vss in x cross y nbias ncas pbias pcas pd pd_n

* input follower
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ drop under 10 mV at 0.35 mA
xfollower top in x x sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ high density pulls x down from 1.1 V
xsink x nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ 30 units, IBN 0.75 mA

* cross-coupled feedback
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=600 l=0.18 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 $ m near 2.2 in weak inversion

* output source
xswitch rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 10 um a unit keeps the mirror error small
xsource middle pbias rail vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 20 units, IBP 0.5 mA
xcascode y pcas middle vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ holds IBP against vdd, Q2 follows IBP/IBN

* power-down clamps
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x

* filter capacitors
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=33.72 l=33.72 $ C1 2.29 pF, tuned for 194.8 MHz
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=40.68 l=40.68 $ C2 3.33 pF, n 1.45 for Q 1.81

* estimated wire load
cwirex x vss 5f
cwirey y vss 5f
.ends pomelo_sect2_half

.subckt pomelo_sect2 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
* y of each half follows the other half's input, so the half on inn drives outp.
xhalfp vdd vss inp xp xn outn nbias ncas pbias pcas pd pd_n pomelo_sect2_half
xhalfn vdd vss inn xn xp outp nbias ncas pbias pcas pd pd_n pomelo_sect2_half
.ends pomelo_sect2
