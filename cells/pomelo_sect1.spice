* Section 1 folded biquad

.subckt pomelo_sect1_half vdd vss in x cross y nbias ncas pbias pcas pd pd_n

* input follower
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ drop under 10 mV at 0.3 mA
xfollower top in x x sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ low Vgs keeps the sink saturated at ss
xsink x nbias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92 $ 24 units, IBN 0.6 mA

* cross-coupled feedback
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=400 l=0.18 nf=40 ad=116 as=116 pd=823.2 ps=823.2 $ m near 0.84, L 0.18 halves gds against 0.15

* output source
xswitch rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ 10 um a unit keeps the mirror error small
xsource y pbias rail vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ 14 units, IBP 0.35 mA

* power-down clamps
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x

* filter capacitors
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=74.5 l=74.5 $ C1 11.14 pF, tuned for 100.5 MHz
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=52.65 l=52.65 $ C2 5.57 pF, n 0.5 for Q 0.68

* estimated wire load
cwirex x vss 5f
cwirey y vss 5f
.ends pomelo_sect1_half

.subckt pomelo_sect1 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
* y of each half follows the other half's input, so the half on inn drives outp.
xhalfp vdd vss inp xp xn outn nbias ncas pbias pcas pd pd_n pomelo_sect1_half
xhalfn vdd vss inn xn xp outp nbias ncas pbias pcas pd pd_n pomelo_sect1_half
.ends pomelo_sect1
