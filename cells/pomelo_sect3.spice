* Section 3 super source follower

* row-end dummy fingers, one per subcircuit
.subckt pomelo_sect3_end_follower tie
x0 tie tie tie tie sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one M1 finger, off with every pin on o
.ends pomelo_sect3_end_follower

.subckt pomelo_sect3_end_feedback tie
x0 tie tie tie tie sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=4.8 as=4.8 pd=13.6 ps=13.6 $ one M2 finger on vss
.ends pomelo_sect3_end_feedback

.subckt pomelo_sect3_end_switch tie vdd
x0 tie tie tie vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one switch finger, off with gate on its source
.ends pomelo_sect3_end_switch

.subckt pomelo_sect3_end_source tie vdd
x0 tie tie tie vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one source or cascode finger, off with gate on its source
.ends pomelo_sect3_end_source

.subckt pomelo_sect3_half vdd vss in o d gate nbias ncas pbias pcas pd pd_n

* input follower
xfollower d in o o sky130_fd_pr__nfet_01v8 w=40 l=0.35 nf=8 ad=11.60 as=11.60 pd=44.64 ps=44.64 $ short, so its transit lag stays small against 1/Q; wide, so o sits high enough for M2 at ff and gm1 outweighs M2's gds

* drain current source, 2 units
xswitchd railsource pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ header of the 2 drain units, drop under 10 mV
xsourced middled pbias railsource vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 p units, about 44 uA into d
xcascoded d pcas middled vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ half the unit density, so the source keeps its Vdsat at 85 C

* feedback device
* M2 is an nfet to vss, so d sits one Vgs above vss and M1 gains headroom
* as the input common mode falls at the fast corner and rises at the slow one.
xfeedback o gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 nf=4 ad=9.60 as=9.60 pd=27.20 ps=27.20 $ shortest channel: its lower Vdsat keeps Q at ff, where o sits lowest, and its gate stays near a sixth of C1; 0.8 um drain strips carry about 0.52 mA each

* output current source, 40 units
xswitcho railoutput pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ header of the 40 output units, drop under 10 mV
xsourceo middleo pbias railoutput vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ I2 near 0.9 mA holds the swing of M2 to a third of its current
xcascodeo o pcas middleo vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=174.00 as=174.00 pd=1200.58 ps=1200.58 $ two thirds of the unit density

* power-down clamps
xclampd d pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on d, pulls d to vdd in power-down
xclampm middled pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias coupling left middled 0.15 V above vdd without it
xclampo o pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on o, pulls o to vss in power-down

* row-end dummies
* Each matched block ends in one dummy finger on each side, with gate, source
* and drain on the block's end strip, so the outer fingers see the same
* neighbours as the inner ones.
xend_follower1 o pomelo_sect3_end_follower
xend_follower2 o pomelo_sect3_end_follower
xend_follower3 o pomelo_sect3_end_follower
xend_follower4 o pomelo_sect3_end_follower
xend_feedback1 vss pomelo_sect3_end_feedback
xend_feedback2 vss pomelo_sect3_end_feedback
xend_feedback3 vss pomelo_sect3_end_feedback
xend_feedback4 vss pomelo_sect3_end_feedback
xend_switcho1 vdd vdd pomelo_sect3_end_switch
xend_switcho2 vdd vdd pomelo_sect3_end_switch
xend_switcho3 vdd vdd pomelo_sect3_end_switch
xend_switcho4 vdd vdd pomelo_sect3_end_switch
xend_sourceo1 railoutput vdd pomelo_sect3_end_source
xend_sourceo2 railoutput vdd pomelo_sect3_end_source
xend_sourceo3 railoutput vdd pomelo_sect3_end_source
xend_sourceo4 railoutput vdd pomelo_sect3_end_source
xend_cascodeo1 middleo vdd pomelo_sect3_end_source
xend_cascodeo2 middleo vdd pomelo_sect3_end_source
xend_cascodeo3 middleo vdd pomelo_sect3_end_source
xend_cascodeo4 middleo vdd pomelo_sect3_end_source
xend_switchd1 vdd vdd pomelo_sect3_end_switch
xend_switchd2 vdd vdd pomelo_sect3_end_switch
xend_cascoded1 middled vdd pomelo_sect3_end_source
xend_cascoded2 middled vdd pomelo_sect3_end_source

* filter capacitors
* C1 and C2 are arrays of one matched MIM unit of 5.4 um, so that their ratio,
* which sets Q, holds over the capacitor corners. The units are sized against
* the wiring of the drawn cell, about 95 fF on d with its M2 gate and 400 fF
* on o.
xc1_1 d vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ C1 4 units, 0.23 pF, the most that with the wire on d and the M2 gate keeps Q near 6.1 at ff; a fifth unit takes it under 5.86
xc1_2 d vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1_3 d vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1_4 d vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_1 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ C2 94 units, 5.5 pF, so that f3 trims to the codes of f1 and f2 (17 at tt; 28 at ss alone, 27 in the filter) with Q 6.1 to 6.6 over the corners
xc2_2 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_3 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_4 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_5 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_6 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_7 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_8 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_9 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_10 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_11 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_12 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_13 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_14 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_15 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_16 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_17 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_18 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_19 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_20 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_21 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_22 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_23 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_24 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_25 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_26 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_27 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_28 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_29 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_30 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_31 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_32 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_33 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_34 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_35 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_36 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_37 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_38 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_39 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_40 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_41 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_42 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_43 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_44 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_45 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_46 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_47 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_48 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_49 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_50 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_51 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_52 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_53 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_54 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_55 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_56 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_57 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_58 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_59 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_60 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_61 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_62 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_63 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_64 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_65 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_66 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_67 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_68 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_69 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_70 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_71 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_72 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_73 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_74 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_75 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_76 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_77 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_78 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_79 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_80 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_81 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_82 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_83 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_84 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_85 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_86 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_87 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_88 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_89 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_90 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_91 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_92 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_93 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2_94 o vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

.ends pomelo_sect3_half

* Each half's drain node d and its M2 gate are separate ports, joined by the
* level above, so that a bench can open the inner loop of the drawn cell.
.subckt pomelo_sect3 vdd vss inp inn outp outn dp dn gatep gaten nbias ncas pbias pcas pd pd_n
xhalfp vdd vss inp outp dp gatep nbias ncas pbias pcas pd pd_n pomelo_sect3_half
xhalfn vdd vss inn outn dn gaten nbias ncas pbias pcas pd pd_n pomelo_sect3_half

* neutralising capacitors
* Near f3 each output swings about Q3 times its input and lags it by about
* 90 degrees, so M1's gate-source capacitance draws a current from section 2
* that acts as a negative conductance and lifts section 2's Q. A capacitor from
* each input to the other half's output returns that current. The top plate
* is on the input, so the bottom plate's load falls on the output and C2.
xneutralp inp outn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ 53 fF, the least that brings the filter's peak at tt down to the prototype's 0.5 dB; more lowers the edge and the slow corner trims past code 28
xneutraln inn outp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ mirror of xneutralp
.ends pomelo_sect3
