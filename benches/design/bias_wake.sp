* Pomelo bias wake from power-down

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_bias.spice
.param supply=1.8
.temp 27

* supplies
vbias vdd 0 {supply}
vload vddl 0 {supply}
vrefsupply refsupply 0 1.8

* bench reference, PTAT 50 uA with 1 Mohm and 0.5 pF from its supply
breference refsupply iref i = 50u*(temper + 273.15)/300.15
rreference refsupply iref 1meg
creference refsupply iref 0.5p

* code 14 and power-down release at 20 ns, through 100 ohm
vcode4 drive4 0 0
vcode3 drive3 0 {supply}
vcode2 drive2 0 {supply}
vcode1 drive1 0 {supply}
vcode0 drive0 0 0
rcode4 drive4 code4 100
rcode3 drive3 code3 100
rcode2 drive2 code2 100
rcode1 drive1 code1 100
rcode0 drive0 code0 100
vpd drivepd 0 pulse({supply} 0 20n 100p 100p 1 2)
rpd drivepd pd 100

xbias vdd 0 iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas pd_n pomelo_bias

* line loads, 100 cascoded and 100 plain nbias units, 100 cascoded and 50 plain pbias units
vsinks sinks 0 0.9
xloadn1 loadn1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100 ad=116 as=116 pd=800.58 ps=800.58
xloadncas sinks ncas loadn1 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100 ad=116 as=116 pd=800.58 ps=800.58
xloadn2 sinks nbias 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100 ad=116 as=116 pd=800.58 ps=800.58
xloadpsw1 railload pd vddl vddl sky130_fd_pr__pfet_01v8 w=750 l=0.15 nf=75 ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xloadpsw2 railload pd vddl vddl sky130_fd_pr__pfet_01v8 w=750 l=0.15 nf=75 ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xloadp1 loadp1 pbias railload vddl sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xloadpcas sinks pcas loadp1 vddl sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xloadp2 sinks pbias railload vddl sky130_fd_pr__pfet_01v8 w=500 l=0.5 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58

.control
set num_threads=1
option sparse
save nbias pbias ncas pcas pd_n
tran 50p 300n

* final values and 2 % settling from the release at 20 ns
meas tran nbias_final avg v(nbias) from=280n to=300n
meas tran pbias_final avg v(pbias) from=280n to=300n
meas tran ncas_final avg v(ncas) from=280n to=300n
meas tran pcas_final avg v(pcas) from=280n to=300n
let nbias_high = 1.02*nbias_final
let nbias_low = 0.98*nbias_final
let pbias_high = 1.02*pbias_final
let pbias_low = 0.98*pbias_final
let ncas_low = 0.98*ncas_final
let pcas_high = 1.02*pcas_final
meas tran nbias_enter when v(nbias)=nbias_low cross=last
meas tran nbias_over when v(nbias)=nbias_high cross=last
meas tran pbias_enter when v(pbias)=pbias_high cross=last
meas tran pbias_under when v(pbias)=pbias_low cross=last
meas tran ncas_enter when v(ncas)=ncas_low cross=last
meas tran pcas_enter when v(pcas)=pcas_high cross=last
let nbias_settle_ns = (nbias_enter - 20n)*1e9
let pbias_settle_ns = (pbias_enter - 20n)*1e9
let ncas_settle_ns = (ncas_enter - 20n)*1e9
let pcas_settle_ns = (pcas_enter - 20n)*1e9
print nbias_final pbias_final ncas_final pcas_final
print nbias_settle_ns pbias_settle_ns ncas_settle_ns pcas_settle_ns
.endc
.end
