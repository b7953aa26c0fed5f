* Section 3 super source follower

.subckt pomelo_sect3_half vdd vss in o d gate nbias ncas pbias pcas pd pd_n

* input follower
xfollower d in o o sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, so its transit lag stays small against 1/Q

* drain current source, 2 units
xswitchd railsource pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ header of the 2 drain units, drop under 10 mV
xsourced middled pbias railsource vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 p units, about 44 uA into d
xcascoded d pcas middled vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ half the unit density, so the source keeps its Vdsat at 85 C

* feedback device
* M2 is an nfet to vss, so d sits one Vgs above vss and M1 gains headroom
* as the input common mode falls at the fast corner and rises at the slow one.
xfeedback o gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fT near 7 GHz, so its gate is a third of C1

* output current source, 40 units
xswitcho railoutput pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ header of the 40 output units, drop under 10 mV
xsourceo middleo pbias railoutput vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ I2 near 0.9 mA holds the swing of M2 to a third of its current
xcascodeo o pcas middleo vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=174.00 as=174.00 pd=1200.58 ps=1200.58 $ two thirds of the unit density

* power-down clamps
xclampd d pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on d, pulls d to vdd in power-down
xclampm middled pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias coupling left middled 0.15 V above vdd without it
xclampo o pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on o, pulls o to vss in power-down

* filter capacitors
xc1 d vss sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 $ C1 0.21 pF, with M2 gate a third, f3 placed against f1 and f2 in the whole filter
xc2 o vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ C2 4.7 pF, keeps Q 6.51 with C1

* estimated wire and well loads
* The follower's isolated p-well over deep n-well loads o. Its 81 um2 and
* 36 um of edge at about 1.3 V of reverse bias give near 30 fF.
cwired d vss 5f
cwireo o vss 8f
cwellp o vss 30f
cwiregate gate vss 2f
cwiremiddled middled vss 2f
cwiremiddleo middleo vss 6f
.ends pomelo_sect3_half

.subckt pomelo_sect3 vdd vss inp inn outp outn nbias ncas pbias pcas pd pd_n
xhalfp vdd vss inp outp dp dp nbias ncas pbias pcas pd pd_n pomelo_sect3_half
xhalfn vdd vss inn outn dn dn nbias ncas pbias pcas pd pd_n pomelo_sect3_half
.ends pomelo_sect3
