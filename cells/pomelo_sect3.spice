* Section 3 super source follower

.subckt pomelo_sect3_half vdd vss in o d gate nbias ncas pbias pcas pd pd_n

* input follower
xfollower d in o o sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L 2 keeps gd at d low

* drain current source
xswitchd railsource pd vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 um a unit
xsource middle pbias railsource vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 3 units, I1 63 uA read at tt against 75 uA set
xcascode d pcas middle vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lifts the source resistance well above 1/gd

* feedback device
xswitchf railfeedback pd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ near 20 ohm against 1/gm2 of 250 ohm
xfeedback o gate railfeedback vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ L 0.3 cuts gds at o

* output sink
xsink o nbias vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=23 ad=26.68 as=26.68 pd=184.58 ps=184.58 $ 23 units, 575 uA

* power-down clamps
xclampd d pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on d
xclampo o pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on o

* filter capacitors
xc1 d vss sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ C1 near 0.12 pF, not yet tuned for 256.5 MHz
xc2 o vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C2 near 2.0 pF, not yet tuned for Q 6.51

* estimated wire load
cwired d vss 3f
cwireo o vss 5f
cwiregate gate vss 2f
cwiremiddle middle vss 2f
.ends pomelo_sect3_half

.subckt pomelo_sect3 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
xhalfp vdd vss inp outp dp dp nbias ncas pbias pcas pd pd_n pomelo_sect3_half
xhalfn vdd vss inn outn dn dn nbias ncas pbias pcas pd pd_n pomelo_sect3_half
.ends pomelo_sect3
