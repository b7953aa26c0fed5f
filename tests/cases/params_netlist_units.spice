* DAC units of a bias block, for the unit count
.subckt bias_units vdd vss
xdacnbias1_fixed_0 d0 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_1 d1 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_2 d2 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_3 d3 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_4 d4 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_5 d5 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_6 d6 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_7 d7 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_8 d8 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_9 d9 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_10 d10 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_11 d11 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_12 d12 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_13 d13 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_14 d14 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_15 d15 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_16 d16 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_17 d17 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_18 d18 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_19 d19 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_20 d20 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias1_fixed_21 d21 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_0 e0 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_1 e1 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_2 e2 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_3 e3 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_4 e4 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_5 e5 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_6 e6 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_7 e7 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_8 e8 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_9 e9 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_10 e10 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_11 e11 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_12 e12 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_13 e13 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_14 e14 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_15 e15 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_16 e16 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XDACNBIAS_FIXED_17 e17 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_0 c0 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_1 c1 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_2 c2 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_3 c3 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_4 c4 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_5 c5 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_6 c6 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_7 c7 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_8 c8 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_9 c9 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_10 c10 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_11 c11 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_12 c12 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_13 c13 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_14 c14 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacnbias_code4_15 c15 g r vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xdacpbias1_fixed_0 p0 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_1 p1 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_2 p2 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_3 p3 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_4 p4 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_5 p5 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_6 p6 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_7 p7 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xdacpbias1_fixed_8 p8 g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
* xdacnbias_fixed_99 is a comment, not a unit
.ends bias_units
