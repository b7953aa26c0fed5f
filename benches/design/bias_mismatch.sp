* Pomelo bias lines into the folded sections over mismatch

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/pomelo_bias.spice
.include ../include/reference.inc
.temp 27

* section unit counts and the levels of x and y at tt, 27 C, code 16
.param sinks1=23 sources1=14 sinks2=29 sources2=18
.param level_x1=0.19 level_y1=1.13 level_x2=0.35 level_y2=1.25
* nominal feed levels, used when vmode is 0 to read the loads' own spread
.param nominal_nbias=0.7782 nominal_pbias=0.6292 nominal_nbias1=0.7791 nominal_pbias1=0.6282

* supplies
vbias vdd 0 1.8
vmode selector 0 1

* bench reference, PTAT 50 uA
xreference iref pomelo_bench_reference

* code 16 and power-down low through 100 ohm
vcode4 drive4 0 1.8
vcode3 drive3 0 0
vcode2 drive2 0 0
vcode1 drive1 0 0
vcode0 drive0 0 0
rcode4 drive4 code4 100
rcode3 drive3 code3 100
rcode2 drive2 code2 100
rcode1 drive1 code1 100
rcode0 drive0 code0 100
vpd drivepd 0 0
rpd drivepd pd 100

xbias vdd 0 iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n pomelo_bias

* load slots, each one section unit
* A slot at or above the count has its gate off, so the counts can move
* without changing the draw of any other device.
.subckt sink_slot drain feed selector index=0 count=0 nominal=0.78
.param on = {index < count ? 1 : 0}
bgate gate 0 v = on*(v(selector)*v(feed) + (1 - v(selector))*nominal)
xunit drain gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink_slot
.subckt source_slot drain feed selector vdd index=0 count=0 nominal=0.63
.param on = {index < count ? 1 : 0}
bgate gate 0 v = v(vdd) - on*(v(vdd) - v(selector)*v(feed) - (1 - v(selector))*nominal)
xheader top 0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit drain gate top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends source_slot
.subckt sink_slots8 drain feed selector base=0 count=0 nominal=0.78
x0 drain feed selector sink_slot index={base} count={count} nominal={nominal}
x1 drain feed selector sink_slot index={base+1} count={count} nominal={nominal}
x2 drain feed selector sink_slot index={base+2} count={count} nominal={nominal}
x3 drain feed selector sink_slot index={base+3} count={count} nominal={nominal}
x4 drain feed selector sink_slot index={base+4} count={count} nominal={nominal}
x5 drain feed selector sink_slot index={base+5} count={count} nominal={nominal}
x6 drain feed selector sink_slot index={base+6} count={count} nominal={nominal}
x7 drain feed selector sink_slot index={base+7} count={count} nominal={nominal}
.ends sink_slots8
.subckt source_slots8 drain feed selector vdd base=0 count=0 nominal=0.63
x0 drain feed selector vdd source_slot index={base} count={count} nominal={nominal}
x1 drain feed selector vdd source_slot index={base+1} count={count} nominal={nominal}
x2 drain feed selector vdd source_slot index={base+2} count={count} nominal={nominal}
x3 drain feed selector vdd source_slot index={base+3} count={count} nominal={nominal}
x4 drain feed selector vdd source_slot index={base+4} count={count} nominal={nominal}
x5 drain feed selector vdd source_slot index={base+5} count={count} nominal={nominal}
x6 drain feed selector vdd source_slot index={base+6} count={count} nominal={nominal}
x7 drain feed selector vdd source_slot index={base+7} count={count} nominal={nominal}
.ends source_slots8
.subckt sink_slots32 drain feed selector count=0 nominal=0.78
x0 drain feed selector sink_slots8 base=0 count={count} nominal={nominal}
x1 drain feed selector sink_slots8 base=8 count={count} nominal={nominal}
x2 drain feed selector sink_slots8 base=16 count={count} nominal={nominal}
x3 drain feed selector sink_slots8 base=24 count={count} nominal={nominal}
.ends sink_slots32
.subckt source_slots32 drain feed selector vdd count=0 nominal=0.63
x0 drain feed selector vdd source_slots8 base=0 count={count} nominal={nominal}
x1 drain feed selector vdd source_slots8 base=8 count={count} nominal={nominal}
x2 drain feed selector vdd source_slots8 base=16 count={count} nominal={nominal}
x3 drain feed selector vdd source_slots8 base=24 count={count} nominal={nominal}
.ends source_slots32

* section 1 and section 2 loads at their own x and y
vx1 levelx1 0 {level_x1}
vy1 levely1 0 {level_y1}
vx2 levelx2 0 {level_x2}
vy2 levely2 0 {level_y2}
xsinks1 levelx1 nbias1 selector sink_slots32 count={sinks1} nominal={nominal_nbias1}
xsources1 levely1 pbias1 selector vdd source_slots32 count={sources1} nominal={nominal_pbias1}
xsinks2 levelx2 nbias selector sink_slots32 count={sinks2} nominal={nominal_nbias}
xsources2 levely2 pbias selector vdd source_slots32 count={sources2} nominal={nominal_pbias}

.control
set num_threads=1
option sparse

* read the lines as the block biases them, then the loads on nominal lines
op
let i1_sect1 = (i(vx1) + i(vy1))*1e6
let i1_sect2 = (i(vx2) + i(vy2))*1e6
let ibn_sect1 = i(vx1)*1e6
let ibn_sect2 = i(vx2)*1e6
echo lines $&v(nbias) $&v(pbias) $&v(nbias1) $&v(pbias1) $&v(pcas)
echo block i1_sect1 $&i1_sect1 i1_sect2 $&i1_sect2 ibn_sect1 $&ibn_sect1 ibn_sect2 $&ibn_sect2
alter vmode dc = 0
op
let i1_sect1 = (i(vx1) + i(vy1))*1e6
let i1_sect2 = (i(vx2) + i(vy2))*1e6
let ibn_sect1 = i(vx1)*1e6
let ibn_sect2 = i(vx2)*1e6
echo nominal i1_sect1 $&i1_sect1 i1_sect2 $&i1_sect2 ibn_sect1 $&ibn_sect1 ibn_sect2 $&ibn_sect2
.endc
.end
