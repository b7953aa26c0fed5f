* DAC groups of a bias block, for the unit count
.subckt pomelo_bias_dac1 sum gate rail select vdd
xunit drain gate rail vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xswitch sum select drain vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends pomelo_bias_dac1
.subckt pomelo_bias_dac2 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac1
x1 sum gate rail select vdd pomelo_bias_dac1
.ends pomelo_bias_dac2
.subckt pomelo_bias_dac4 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac2
x1 sum gate rail select vdd pomelo_bias_dac2
.ends pomelo_bias_dac4
.subckt POMELO_BIAS_DAC16 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac4
x1 sum gate rail select vdd pomelo_bias_dac4
x2 sum gate rail select vdd pomelo_bias_dac4
x3 sum gate rail select vdd pomelo_bias_dac4
.ends POMELO_BIAS_DAC16
.subckt pomelo_bias_fold1 pline nline vdd vss
xsource pline pline vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
xsink pline nline vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends pomelo_bias_fold1
.subckt bias_units vdd vss
* section 1's fixed group, 16 + 4 + 2 units
xnbias1fixed16 s1 g r pd vdd pomelo_bias_dac16
XNBIAS1FIXED4 s1 g r pd vdd POMELO_BIAS_DAC4
xnbias1fixed2 s1 g r pd vdd pomelo_bias_dac2 width=4
* the shared lines' fixed group, 16 + 2 units
xnbiasfixed16 s2 g r pd vdd pomelo_bias_dac16
xnbiasfixed2 s2 g r pd vdd pomelo_bias_dac2
* coded groups and folds are not fixed units
xnbiascode4 s2 g r code4_n vdd pomelo_bias_dac16
xnbias1code4 s1 g r code4_n vdd pomelo_bias_dac16
xpbiasfold p n vdd vss pomelo_bias_fold1
* xnbiasfixed16b s2 g r pd vdd pomelo_bias_dac16 is a comment, not a group
.ends bias_units
