* Section 1 HD3 against follower Vgs at the slow corner

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.param supply=1.71
.param fingers=16
.temp -40

* section 1 half with its follower width as a parameter
* This copy of the cell's half differs only in xfollower, so the width can be
* swept in one run.
.subckt trial_half vdd vss in x cross y nbias ncas pbias pcas pd pd_n
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xfollower top in x x sky130_fd_pr__nfet_01v8 w={10*fingers} l=0.15 nf={fingers} ad={2.9*fingers} as={2.9*fingers} pd={20.58*fingers} ps={20.58*fingers}
xsink x nbias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xfeedback x cross y y sky130_fd_pr__pfet_01v8 w=400 l=0.18 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xswitch rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12
xsource y pbias rail vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12
xclampy y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=74.5 l=74.5
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=52.65 l=52.65
cwirex x vss 5f
cwirey y vss 5f
.ends trial_half

* supplies
vsect vdd 0 {supply}
vbias vddb 0 {supply}
vpd pd 0 0
vpdn pd_n 0 {supply}

* PTAT bias stand-in, a bench fixture only
bnbias vddb nbias i = 25u*(temper + 273.15)/300.15
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
bpbias pbias 0 i = 25u*(temper + 273.15)/300.15
xpbias pbias pbias vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vncas ncas 0 0.9
vpcas pcas 0 0.9

* 400 mVpp differential at 80 MHz through 100 ohm
vinp sourcep 0 dc 0.9 sin(0.9 0.1 80meg)
vinn sourcen 0 dc 0.9 sin(0.9 -0.1 80meg)
rinp sourcep inp 100
rinn sourcen inn 100

* section 1 loaded by section 2
xhalfp vdd 0 inp xp xn outn nbias ncas pbias pcas pd pd_n trial_half
xhalfn vdd 0 inn xn xp outp nbias ncas pbias pcas pd pd_n trial_half
xsect2 vdd 0 outp outn out2p out2n nbias ncas pbias pcas pd pd_n pomelo_sect2
cloadp out2p 0 60f
cloadn out2n 0 60f

.control
set num_threads=1
save v(inp) v(xp) v(outp) v(outn) v(xn)
echo "fingers vgs_v x_min_v hd3_dbc"
foreach count 4 8 16 32 64
  alterparam fingers = $count
  reset

  * follower Vgs at rest
  op
  let vgs = v(inp) - v(xp)
  set vgs_text = $&vgs

  * HD3 over the last 100 ns
  tran 10p 150n 50n 10p
  linearize v(outp) v(outn) v(xp)
  let tone_signal = v(outp) - v(outn)
  set tone_frequency = 80e6
  .include ../include/tone_amplitude.inc
  let fundamental = tone_amplitude
  set tone_frequency = 240e6
  .include ../include/tone_amplitude.inc
  let hd3 = 20*log10(tone_amplitude/fundamental)
  let x_min = minimum(v(xp))
  echo "$count $vgs_text $&x_min $&hd3"
  destroy all
end
.endc
.end
