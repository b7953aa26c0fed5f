* Pomelo bias wake, idle and power-down current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_bias.spice
.include ../include/reference.inc
.param supply=1.8
.temp 27

* supplies
vbias vdd 0 {supply}
vload vddl 0 {supply}

* bench reference, PTAT 50 uA
xreference iref pomelo_bench_reference

* code 16 and power-down release at 200 ns, through 100 ohm
vcode4 drive4 0 {supply}
vcode3 drive3 0 0
vcode2 drive2 0 0
vcode1 drive1 0 0
vcode0 drive0 0 0
rcode4 drive4 code4 100
rcode3 drive3 code3 100
rcode2 drive2 code2 100
rcode1 drive1 code1 100
rcode0 drive0 code0 100
vpd drivepd 0 pulse({supply} 0 200n 100p 100p 1 2)
rpd drivepd pd 100

xbias vdd 0 iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n pomelo_bias

* section copies, drains at 0.9 V
* nbias feeds 110 cascoded n units, nbias1 40 plain n units
vsinks sinks 0 0.9
xloadnbias loadnbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=440 l=0.5 nf=110 ad=127.6 as=127.6 pd=944.8 ps=944.8
xloadncas sinks ncas loadnbias 0 sky130_fd_pr__nfet_01v8 w=440 l=0.5 nf=110 ad=127.6 as=127.6 pd=944.8 ps=944.8
xloadnbias1 sinks nbias1 0 0 sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2

* pbias feeds 70 p units, pbias1 20, and pcas the 90 cascodes on them
xheaderpbias headpbias pd vddl vddl sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=70 ad=203 as=203 pd=1440.6 ps=1440.6
xloadpbias loadpbias pbias headpbias vddl sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=203 as=203 pd=1440.6 ps=1440.6
xloadpcas sinks pcas loadpbias vddl sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=203 as=203 pd=1440.6 ps=1440.6
xheaderpbias1 headpbias1 pd vddl vddl sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xloadpbias1 loadpbias1 pbias1 headpbias1 vddl sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xloadpcas1 sinks pcas loadpbias1 vddl sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* wire load of the lines across the macro
cwirenbias nbias 0 20f
cwirencas ncas 0 20f
cwirepbias pbias 0 20f
cwirepcas pcas 0 20f
cwirenbias1 nbias1 0 20f
cwirepbias1 pbias1 0 20f

.control
set num_threads=1
option sparse
save vdd nbias pbias ncas pcas nbias1 pbias1 vbias#branch
tran 0.2n 500n

* power-down and idle current of the block alone
meas tran pd_current avg i(vbias) from=150n to=195n
meas tran idle_current avg i(vbias) from=450n to=500n
let pd_na = -pd_current*1e9
let idle_ua = -idle_current*1e6

* last exit from a 2 % band around the final value, from the release at 200 ns
* p lines are taken from vdd, since their source-gate voltage sets the copied current
let level_nbias = v(nbias)
let level_ncas = v(ncas)
let level_nbias1 = v(nbias1)
let level_pbias = v(vdd) - v(pbias)
let level_pcas = v(vdd) - v(pcas)
let level_pbias1 = v(vdd) - v(pbias1)
foreach line nbias pbias ncas pcas nbias1 pbias1
  meas tran {$line}_final avg level_{$line} from=450n to=500n
  let {$line}_error = abs(level_{$line} - {$line}_final)
  let {$line}_band = 0.02*{$line}_final
  meas tran {$line}_exit when {$line}_error={$line}_band cross=last
  let {$line}_ns = ({$line}_exit - 200n)*1e9
end
print nbias_final pbias_final ncas_final pcas_final nbias1_final pbias1_final
print nbias_ns pbias_ns ncas_ns pcas_ns nbias1_ns pbias1_ns
print pd_na idle_ua
.endc
.end
