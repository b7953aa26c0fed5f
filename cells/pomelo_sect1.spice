* Section 1 folded biquad

.subckt pomelo_sect1_half vdd vss in x cross y nbias ncas pbias pcas pd pd_n

* input follower
* The follower stays on in power-down with its gate at the 0.9 V input, so
* its header is a stacked pair of off devices to keep the leakage down.
xheaderupper stack pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drop near 5 mV at 0.2 mA, follower drain has 1.4 V to spare
xheader top pd stack vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second of the stacked pair
xfollower top in x x sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ wide, below threshold at every corner (gm/I 15 to 20 /V), so gm1 follows its current alike at ss and ff and x sits high enough for the sink
xsink x nbias vss vss sky130_fd_pr__nfet_01v8 w=368 l=0.5 nf=23 ad=106.72 as=106.72 pd=749.34 ps=749.34 $ 23 units of 16/0.5, IBN 0.59 mA; the low current density keeps it saturated at x near 0.2 V

* cross-coupled feedback
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ dense for linearity; a 120/0.18 device with 2.5 times its gm/gds lost 4 dB of HD3 at tt

* output source
* No cascode here because y at ss leaves no room for one, and Q1 hardly
* depends on m.
xswitch rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=14 ad=81.2 as=81.2 pd=568.12 ps=568.12 $ 14 unit headers
xsource y pbias rail vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=14 ad=81.2 as=81.2 pd=568.12 ps=568.12 $ 14 units of 20/0.5, IBP near 0.34 mA

* power-down clamps
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x

* filter capacitors
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=53.95 l=53.95 $ C1 5.8 pF, f1 placed against f2 and f3 over the corners
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=48.22 l=48.22 $ C2 4.7 pF, keeps Q 0.68 with C1

* estimated wire load
* The follower's isolated p-well is taken as 30 um by 14 um over deep n-well
* at vdd, 0.19 fF/um2 and 0.1 fF/um of edge at 1.6 V of reverse bias.
cwellx x vdd 90f
cwirex x vss 10f
cwirey y vss 10f
cwiretop top vss 2f
cwirestack stack vss 1f
cwirerail rail vss 5f
.ends pomelo_sect1_half

.subckt pomelo_sect1 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
* y of each half follows the other half's input, so the half on inn drives outp.
xhalfp vdd vss inp xp xn outn nbias ncas pbias pcas pd pd_n pomelo_sect1_half
xhalfn vdd vss inn xn xp outp nbias ncas pbias pcas pd pd_n pomelo_sect1_half
.ends pomelo_sect1
