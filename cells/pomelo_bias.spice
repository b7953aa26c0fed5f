* Pomelo bias and trim DAC

* repeated devices, each its own instance and mismatch draw
.subckt pomelo_bias_nfet2 drain gate source body width=1 length=2
x0 drain gate source body sky130_fd_pr__nfet_01v8 w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
x1 drain gate source body sky130_fd_pr__nfet_01v8 w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends pomelo_bias_nfet2
.subckt pomelo_bias_nfet4 drain gate source body width=1 length=2
x0 drain gate source body pomelo_bias_nfet2 width={width} length={length}
x1 drain gate source body pomelo_bias_nfet2 width={width} length={length}
.ends pomelo_bias_nfet4
.subckt pomelo_bias_nfet8 drain gate source body width=1 length=2
x0 drain gate source body pomelo_bias_nfet4 width={width} length={length}
x1 drain gate source body pomelo_bias_nfet4 width={width} length={length}
.ends pomelo_bias_nfet8
.subckt pomelo_bias_nfet16 drain gate source body width=1 length=2
x0 drain gate source body pomelo_bias_nfet8 width={width} length={length}
x1 drain gate source body pomelo_bias_nfet8 width={width} length={length}
.ends pomelo_bias_nfet16
.subckt pomelo_bias_pfet2 drain gate source body width=4 length=2
x0 drain gate source body sky130_fd_pr__pfet_01v8 w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
x1 drain gate source body sky130_fd_pr__pfet_01v8 w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends pomelo_bias_pfet2
.subckt pomelo_bias_pfet4 drain gate source body width=4 length=2
x0 drain gate source body pomelo_bias_pfet2 width={width} length={length}
x1 drain gate source body pomelo_bias_pfet2 width={width} length={length}
.ends pomelo_bias_pfet4
.subckt pomelo_bias_pfet8 drain gate source body width=4 length=2
x0 drain gate source body pomelo_bias_pfet4 width={width} length={length}
x1 drain gate source body pomelo_bias_pfet4 width={width} length={length}
.ends pomelo_bias_pfet8
.subckt pomelo_bias_pfet16 drain gate source body width=4 length=2
x0 drain gate source body pomelo_bias_pfet8 width={width} length={length}
x1 drain gate source body pomelo_bias_pfet8 width={width} length={length}
.ends pomelo_bias_pfet16

* DAC unit with its code switch
* The switch sits on the drain side, since a source-side switch degenerates the unit.
.subckt pomelo_bias_dac1 sum gate rail select vdd
xunit drain gate rail vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, 8 um2 for matching
xswitch sum select drain vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pomelo_bias_dac1
.subckt pomelo_bias_dac2 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac1
x1 sum gate rail select vdd pomelo_bias_dac1
.ends pomelo_bias_dac2
.subckt pomelo_bias_dac4 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac2
x1 sum gate rail select vdd pomelo_bias_dac2
.ends pomelo_bias_dac4
.subckt pomelo_bias_dac8 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac4
x1 sum gate rail select vdd pomelo_bias_dac4
.ends pomelo_bias_dac8
.subckt pomelo_bias_dac16 sum gate rail select vdd
x0 sum gate rail select vdd pomelo_bias_dac8
x1 sum gate rail select vdd pomelo_bias_dac8
.ends pomelo_bias_dac16

* section sink unit with its cascode
.subckt pomelo_bias_sink drain gate ncas vss width=4 length=0.5 cascode_width=4
xunit middle gate vss vss sky130_fd_pr__nfet_01v8 w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58} $ as the section sinks
xcascode drain ncas middle vss sky130_fd_pr__nfet_01v8 w={cascode_width} l=0.5 ad={0.29*cascode_width} as={0.29*cascode_width} pd={2*cascode_width+0.58} ps={2*cascode_width+0.58} $ as the section cascodes
cwire middle vss 1f
.ends pomelo_bias_sink

* fold unit, a section sink feeding a section source as a diode
* The cascode gate is pcas, which sits at a fixed level above vss, so the
* diode's Vsd follows vdd as the copies' Vsd does. Each line sizes the
* cascode so that the diode's drain sits near the level its copies see, and
* gives the sink and source units the widths of its sections' units.
.subckt pomelo_bias_fold1 pline nline ncas pcas pd vdd vss cascode_width=20 cascode_length=0.5 sink_width=4 sink_length=0.5 sink_cascode_width=4 source_width=10
xheader top pd vdd vdd sky130_fd_pr__pfet_01v8 w={source_width} l=0.15 ad={0.29*source_width} as={0.29*source_width} pd={2*source_width+0.58} ps={2*source_width+0.58} $ as the section headers
xsource middle pline top vdd sky130_fd_pr__pfet_01v8 w={source_width} l=0.5 ad={0.29*source_width} as={0.29*source_width} pd={2*source_width+0.58} ps={2*source_width+0.58} $ as the section sources
xcascode pline pcas middle vdd sky130_fd_pr__pfet_01v8 w={cascode_width} l={cascode_length} ad={0.29*cascode_width} as={0.29*cascode_width} pd={2*cascode_width+0.58} ps={2*cascode_width+0.58}
xsink pline nline ncas vss pomelo_bias_sink width={sink_width} length={sink_length} cascode_width={sink_cascode_width}
cwire middle vss 1f
.ends pomelo_bias_fold1
.subckt pomelo_bias_fold2 pline nline ncas pcas pd vdd vss cascode_width=20 cascode_length=0.5 sink_width=4 sink_length=0.5 sink_cascode_width=4 source_width=10
x0 pline nline ncas pcas pd vdd vss pomelo_bias_fold1 cascode_width={cascode_width} cascode_length={cascode_length} sink_width={sink_width} sink_length={sink_length} sink_cascode_width={sink_cascode_width} source_width={source_width}
x1 pline nline ncas pcas pd vdd vss pomelo_bias_fold1 cascode_width={cascode_width} cascode_length={cascode_length} sink_width={sink_width} sink_length={sink_length} sink_cascode_width={sink_cascode_width} source_width={source_width}
.ends pomelo_bias_fold2
.subckt pomelo_bias_fold4 pline nline ncas pcas pd vdd vss cascode_width=20 cascode_length=0.5 sink_width=4 sink_length=0.5 sink_cascode_width=4 source_width=10
x0 pline nline ncas pcas pd vdd vss pomelo_bias_fold2 cascode_width={cascode_width} cascode_length={cascode_length} sink_width={sink_width} sink_length={sink_length} sink_cascode_width={sink_cascode_width} source_width={source_width}
x1 pline nline ncas pcas pd vdd vss pomelo_bias_fold2 cascode_width={cascode_width} cascode_length={cascode_length} sink_width={sink_width} sink_length={sink_length} sink_cascode_width={sink_cascode_width} source_width={source_width}
.ends pomelo_bias_fold4

* CTAT core
.subckt pomelo_bias_core vdd vss rail ptatp feed gate drive sense pd
xbias gate ptatp rail vdd pomelo_bias_pfet4 width=4 length=2 $ ptatp units, 5 uA
xamplifier gate sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, sets the drive level
xfollower rail gate drive vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low gate level
xresistor drive gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the CTAT current

* copy the CTAT current through a replica of follower and resistor
xreplica feed gate replica vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy replica gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xclampgate gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the loop off
cwire_gate gate vss 3f
cwire_replica replica vss 3f
.ends pomelo_bias_core

* CTAT pfet diode closed through a follower
* A plain long pfet diode leaves the replica in triode at ss, -40 C and 1.71 V.
.subckt pomelo_bias_mirror rail vdd vss iref pd input sense output
xunits input output rail vdd pomelo_bias_pfet4 width=2 length=2 $ CTAT p units, 6 in all
xunits2 input output rail vdd pomelo_bias_pfet2 width=2 length=2
xshiftswitch0 shiftstack pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own rail, off the core rail
xshiftswitch1 shiftrail pd shiftstack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift shiftrail sense output vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the input a Vgs above the gates
xshiftsink output iref vss vss pomelo_bias_nfet2 width=2 length=2 $ two PTAT units for settling
xshiftbypass sense output sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF, keeps the follower's loop stable
cwire_input input vss 3f
.ends pomelo_bias_mirror

* power-down and code inverter
* The pfet is a stacked pair because a single one leaks too much at ff, 85 C.
.subckt pomelo_bias_inverter out in vdd vss
xpullup0 stack in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch gates in 1 ns
xpullup1 out in stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpulldown out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire stack vss 1f
.ends pomelo_bias_inverter

* switched rail, a stacked pair of pfets
.subckt pomelo_bias_rail rail pd vdd width=4
xswitch0 stack pd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
xswitch1 rail pd stack vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends pomelo_bias_rail

.subckt pomelo_bias_open vdd vss iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n ctatdrive ctatsense

* inverters
xinverterpd pd_n pd vdd vss pomelo_bias_inverter
xinverter4 code4_n code4 vdd vss pomelo_bias_inverter
xinverter3 code3_n code3 vdd vss pomelo_bias_inverter
xinverter2 code2_n code2 vdd vss pomelo_bias_inverter
xinverter1 code1_n code1 vdd vss pomelo_bias_inverter
xinverter0 code0_n code0 vdd vss pomelo_bias_inverter

* switched rails
* Every pfet copy sits on the rail of its own diode, so the rail drop cancels.
xrailcore railcore pd vdd pomelo_bias_rail width=16 $ drop under 10 mV
xrailncas railncas pd vdd pomelo_bias_rail width=11 $ drop matched to the core rail
xrailcascode railcascode pd vdd pomelo_bias_rail width=2.8 $ drop matched to the core rail
xrailpcas railpcas pd vdd pomelo_bias_rail width=4
xrailncaslow railncaslow pd vdd pomelo_bias_rail width=22
xrailnbias railnbias pd vdd pomelo_bias_rail width=24
xrailnbias1 railnbias1 pd vdd pomelo_bias_rail width=64

* reference diode, 20 units of 2.5 uA
xshunt iref pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 50 uA at 50 mV in power-down
xreference16 iref iref vss vss pomelo_bias_nfet16 width=2 length=2
xreference4 iref iref vss vss pomelo_bias_nfet4 width=2 length=2

* PTAT pfet rail, 4 units of 1.25 uA
* The rail sits at vss in power-down, so every copy starts fully on and kicks its load at wake.
xptatcascode ptatp iref ptatfeed vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ wide and long, holds the feed against vdd
xptatfeed ptatfeed iref vss vss pomelo_bias_nfet2 width=2 length=2
xptatp ptatp ptatp railcore vdd pomelo_bias_pfet4 width=4 length=2
xkickptat ptatp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CTAT core and its pfet rail
xcore vdd vss railcore ptatp ctatinput ctatgate ctatdrive ctatsense pd pomelo_bias_core
xctatmirror railcore vdd vss iref pd ctatinput ctatinput ctatp pomelo_bias_mirror
xkickctat ctatp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CTAT nfet rail, 6 units each side
xctatfeed4 ctatn ctatp railcore vdd pomelo_bias_pfet4 width=2 length=2
xctatfeed2 ctatn ctatp railcore vdd pomelo_bias_pfet2 width=2 length=2
xctatn4 ctatn ctatn vss vss pomelo_bias_nfet4 width=0.5 length=2
xctatn2 ctatn ctatn vss vss pomelo_bias_nfet2 width=0.5 length=2
xclampctatn ctatn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode level for the block's own cascodes, 4 PTAT units
* It stays PTAT and off the coded lines, so the banks cannot hold each other off.
xcascodefeed cascodelevel ptatp railcascode vdd pomelo_bias_pfet4 width=4 length=2
xcascodediode cascodelevel cascodelevel vss vss pomelo_bias_nfet4 width=1 length=2
xcascodesink cascode cascodelevel vss vss pomelo_bias_nfet4 width=1 length=2
xcascodepfet cascode cascode railcore vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1.8 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ leaves the banks about 0.3 V, so their current holds against vdd
xclampcascode cascode pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the cascodes on in power-down

* ncaslow level, 32 PTAT units
* It holds the drains of nbias1's diode and fold sinks and of section 2's
* sinks under their cascodes at one level, 0.08 to 0.13 V, so every
* copy of the line sees its diode's Vds at every temperature and supply.
* It drives about 1.3 mm of cascode gate, so it has 33 uA at 27 C and a
* rail of its own.
xncaslowsource16 ncaslowsum ptatp railncaslow vdd pomelo_bias_pfet16 width=4 length=2
xncaslowsource16b ncaslowsum ptatp railncaslow vdd pomelo_bias_pfet16 width=4 length=2
xncaslowcascode ncaslow cascode ncaslowsum vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ holds the sources against vdd
xncaslowdiode ncaslow ncaslow stackcutncaslow vss sky130_fd_pr__nfet_01v8 w=6.8 l=1.2 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ sets the drains near 0.1 V under wide cascodes
xcutncaslow0 cutncaslow pd_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcutncaslow1 stackcutncaslow pd_n cutncaslow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickncaslow ncaslow pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the node at vdd in power-down

* ncas level, 16 PTAT units
xncassource ncassum ptatp railncas vdd pomelo_bias_pfet16 width=4 length=2
xncascascode ncas cascode ncassum vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the sources against vdd
* ncas sits at vdd in power-down and falls to its level through the diode at wake.
xncasdiode ncas ncas stackcutncas vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, holds 0.2 V under the cascode
xcutncas0 cutncas pd_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcutncas1 stackcutncas pd_n cutncas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickncas ncas pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the node at vdd in power-down

* nbias mix, section 3's line: 11 PTAT and 2 CTAT shares into 2.75 bank units
xnbiasptat8 sharesnbias iref vss vss pomelo_bias_nfet8 width=1 length=2
xnbiasptat2 sharesnbias iref vss vss pomelo_bias_nfet2 width=1 length=2
xnbiasptat1 sharesnbias iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbiasctat sharesnbias ctatn vss vss pomelo_bias_nfet2 width=0.5 length=2
xnbiassharecascode mixnbias ncas sharesnbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the shares against vdd
* The mix diode sits under a cascode on the bank's own cascode level, so
* the diode and the bank units keep the same Vsd as vdd moves.
xnbiasmix2 mixdrainnbias mixnbias railnbias vdd pomelo_bias_pfet2 width=4 length=2
xnbiasmixtrim mixdrainnbias mixnbias railnbias vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trims the line so that the corners trim to codes 7 to 27
xnbiasmixcascode mixnbias cascode mixdrainnbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ bank cascode density at code 16
xkicknbias mixnbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror fully on

* nbias DAC bank, 18 fixed and 31 coded units
xnbiasfixed16 sumnbias mixnbias railnbias pd vdd pomelo_bias_dac16
xnbiasfixed2 sumnbias mixnbias railnbias pd vdd pomelo_bias_dac2
xnbiascode0 sumnbias mixnbias railnbias code0_n vdd pomelo_bias_dac1
xnbiascode1 sumnbias mixnbias railnbias code1_n vdd pomelo_bias_dac2
xnbiascode2 sumnbias mixnbias railnbias code2_n vdd pomelo_bias_dac4
xnbiascode3 sumnbias mixnbias railnbias code3_n vdd pomelo_bias_dac8
xnbiascode4 sumnbias mixnbias railnbias code4_n vdd pomelo_bias_dac16
xnbiasbankcascode nbias cascode sumnbias vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ wide, leaves the bank 0.28 to 0.45 V over the corners

* nbias line diode, 6 long units
* The diode and the fold sinks copy no section device, so they run at 4/1
* nearer strong inversion, where a unit's current mismatch is under half a
* 4/0.5 unit's. Their cascodes are wide, so the units keep their Vdsat.
xnbiasdiode0 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xnbiasdiode1 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xnbiasdiode2 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xnbiasdiode3 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xnbiasdiode4 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xnbiasdiode5 nbias nbias ncas vss pomelo_bias_sink width=4 length=1 cascode_width=16
xclampnbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the line to vss

* pbias folded from nbias, 8 sink units into 8 source units
* The cascode runs at half the density of section 3's cascodes, so the
* diode's Vsd sits near that of section 3's sources.
xpbiasfold pbias nbias ncas pcas pd vdd vss pomelo_bias_fold4 cascode_width=40 cascode_length=0.5 sink_width=4 sink_length=1 sink_cascode_width=16
xpbiasfold4 pbias nbias ncas pcas pd vdd vss pomelo_bias_fold4 cascode_width=40 cascode_length=0.5 sink_width=4 sink_length=1 sink_cascode_width=16
xpbiastrim pbias nbias ncas vss pomelo_bias_sink width=0.8 length=1 cascode_width=3.2 $ a fifth of a unit, holds IBP/IBN where the sections were tuned
xclamppbias pbias pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the line to vdd

* pcas level above vss
* pcas is the gate difference of a narrow and a wide nfet at PTAT current,
* 0.235 V at 27 C and about 0.20 to 0.27 V from -40 to 85 C at every corner.
* Referred to vss, it moves the drains of the fold diodes and of section 3's
* sources with vss, as section 1 and 2 hold their outputs, so every p copy
* and its diode see the same change of Vsd with vdd.
xpcasfeed pcasgate ptatp railpcas vdd pomelo_bias_pfet8 width=4 length=2 $ 8 PTAT units, charge the follower gate in about 30 ns at wake
xpcasdiode pcasgate pcasgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, 10 uA in strong inversion
xpcasfollower railpcas pcasgate pcas vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ wide, 20 uA near weak inversion
xpcassink pcas iref vss vss pomelo_bias_nfet8 width=2 length=2 $ 8 reference units, so the follower settles the line within the wake
xclamppcas pcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds every cascode on in power-down

* nbias1 mix, the line of sections 1 and 2: 24 PTAT and 6 CTAT shares into 7.75 bank units
xnbias1ptat16 sharesnbias1 iref vss vss pomelo_bias_nfet16 width=1 length=2
xnbias1ptat8 sharesnbias1 iref vss vss pomelo_bias_nfet8 width=1 length=2
xnbias1ctat4 sharesnbias1 ctatn vss vss pomelo_bias_nfet4 width=0.5 length=2
xnbias1ctat2 sharesnbias1 ctatn vss vss pomelo_bias_nfet2 width=0.5 length=2
xnbias1sharecascode mixnbias1 ncas sharesnbias1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the shares against vdd
* mix diode under a cascode, as for nbias
xnbias1mix4 mixdrainnbias1 mixnbias1 railnbias1 vdd pomelo_bias_pfet4 width=4 length=2
xnbias1mix2 mixdrainnbias1 mixnbias1 railnbias1 vdd pomelo_bias_pfet2 width=4 length=2
xnbias1mix1 mixdrainnbias1 mixnbias1 railnbias1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias1mixtrim mixdrainnbias1 mixnbias1 railnbias1 vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three quarters of a unit, sets f1 and f2 against f3
xnbias1mixcascode mixnbias1 cascode mixdrainnbias1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ bank cascode density at code 16
xkicknbias1 mixnbias1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the mirror fully on

* nbias1 DAC bank, 36 fixed and 31 coded units
* The wide fixed part lets the code move sections 1 and 2 less than section
* 3, whose C1 is largely M2's gate and does not follow the MIM corner, so
* that the slow corner with high MIM, which trims to a high code, and the
* fast corner with low MIM hold the three f0 together.
xnbias1fixed16 sumnbias1 mixnbias1 railnbias1 pd vdd pomelo_bias_dac16
xnbias1fixed16b sumnbias1 mixnbias1 railnbias1 pd vdd pomelo_bias_dac16
xnbias1fixed4 sumnbias1 mixnbias1 railnbias1 pd vdd pomelo_bias_dac4
xnbias1code0 sumnbias1 mixnbias1 railnbias1 code0_n vdd pomelo_bias_dac1
xnbias1code1 sumnbias1 mixnbias1 railnbias1 code1_n vdd pomelo_bias_dac2
xnbias1code2 sumnbias1 mixnbias1 railnbias1 code2_n vdd pomelo_bias_dac4
xnbias1code3 sumnbias1 mixnbias1 railnbias1 code3_n vdd pomelo_bias_dac8
xnbias1code4 sumnbias1 mixnbias1 railnbias1 code4_n vdd pomelo_bias_dac16
xnbias1bankcascode nbias1 cascode sumnbias1 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ wide, leaves the bank 0.28 to 0.45 V over the corners

* nbias1 line diode, 8 section units
* The unit is the 16/0.5 sink unit of sections 1 and 2, and its cascode sits
* on ncaslow as section 2's sink cascodes do. Eight units keep the line's
* own mismatch small, since an error common to sections 1 and 2 against
* section 3 sets the ripple over mismatch.
xnbias1diode0 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode1 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode2 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode3 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode4 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode5 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode6 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xnbias1diode7 nbias1 nbias1 ncaslow vss pomelo_bias_sink width=16 cascode_width=16
xclampnbias1 nbias1 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the line to vss

* pbias1 folded from nbias1, 8 sink units into 8 source units
* A short cascode drops about 0.25 V less than section 3's, so the diode's
* drain sits 0.07 V below section 1's output and 0.21 V below section 2's at
* tt; one fold serves both, so section 2's IBP moves with vdd - y.
xpbias1fold pbias1 nbias1 ncaslow pcas pd vdd vss pomelo_bias_fold4 cascode_width=20 cascode_length=0.15 sink_width=16 sink_cascode_width=16 source_width=20
xpbias1fold4 pbias1 nbias1 ncaslow pcas pd vdd vss pomelo_bias_fold4 cascode_width=20 cascode_length=0.15 sink_width=16 sink_cascode_width=16 source_width=20
xpbias1trim pbias1 nbias1 ncaslow vss pomelo_bias_sink width=8 cascode_width=8 $ half a unit, holds IBP/IBN where the sections were tuned
xclamppbias1 pbias1 pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the line to vdd

* estimated wire load
cwire_ptatp ptatp vss 3f
cwire_ptatfeed ptatfeed vss 3f
cwire_ctatp ctatp vss 3f
cwire_ctatn ctatn vss 3f
cwire_ctatgate ctatgate vss 3f
cwire_ctatdrive ctatdrive vss 3f
cwire_cascode cascode vss 3f
cwire_cascodelevel cascodelevel vss 3f
cwire_mixnbias mixnbias vss 3f
cwire_mixnbias1 mixnbias1 vss 3f
cwire_sharesnbias sharesnbias vss 3f
cwire_sharesnbias1 sharesnbias1 vss 3f
cwire_sumnbias sumnbias vss 5f
cwire_sumnbias1 sumnbias1 vss 5f
cwire_ncassum ncassum vss 3f
cwire_railcore railcore vss 3f
cwire_railnbias railnbias vss 3f
cwire_railnbias1 railnbias1 vss 3f
cwire_iref iref vss 5f
cwire_pcasgate pcasgate vss 3f
cwire_ncaslowsum ncaslowsum vss 3f
.ends pomelo_bias_open

.subckt pomelo_bias vdd vss iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n
* The loop bench opens the CTAT core between ctatdrive and ctatsense.
xopen vdd vss iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n ctatloop ctatloop pomelo_bias_open
.ends pomelo_bias
