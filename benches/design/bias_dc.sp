* Pomelo bias DC, trim, temperature and supply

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

* code and power-down drivers through 100 ohm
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
vpd drivepd 0 0
rpd drivepd pd 100

xbias vdd 0 iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n pomelo_bias

* one cascoded section unit on each line, drain at 0.9 V
vsinks sinks 0 0.9
vprobenbias sinks probenbias 0
xunitnbias midnbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodenbias probenbias ncas midnbias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobenbias1 sinks probenbias1 0
xunitnbias1 midnbias1 nbias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodenbias1 probenbias1 ncas midnbias1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobepbias probepbias sinks 0
xheaderpbias headpbias pd vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunitpbias midpbias pbias headpbias vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascodepbias probepbias pcas midpbias vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vprobepbias1 probepbias1 sinks 0
xheaderpbias1 headpbias1 pd vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunitpbias1 midpbias1 pbias1 headpbias1 vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascodepbias1 probepbias1 pcas midpbias1 vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
option sparse


* operating point at code 16
op
let unit_nbias = i(vprobenbias)*1e6
let unit_pbias = i(vprobepbias)*1e6
let unit_nbias1 = i(vprobenbias1)*1e6
let unit_pbias1 = i(vprobepbias1)*1e6
let supply_ua = -i(vbias)*1e6
echo code16 units $&unit_nbias $&unit_pbias $&unit_nbias1 $&unit_pbias1 supply_ua $&supply_ua
let vds_n = v(midnbias)
let vds_p = v(vddl) - v(midpbias)
let margin_n = v(midnbias) - @m.xunitnbias.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = v(vddl) - v(headpbias) - 0 + v(headpbias) - v(midpbias) - abs(@m.xunitpbias.msky130_fd_pr__pfet_01v8[vdsat])
print v(nbias) v(pbias) v(nbias1) v(pbias1) v(ncas) v(pcas) vds_n vds_p margin_n margin_p

* every line at five codes, three temperatures and three supplies
foreach celsius -40 27 85
  option temp=$celsius
  foreach step 0 3 16 28 31
    let bit4 = floor($step/16)
    let bit3 = floor($step/8) - 2*floor($step/16)
    let bit2 = floor($step/4) - 2*floor($step/8)
    let bit1 = floor($step/2) - 2*floor($step/4)
    let bit0 = $step - 2*floor($step/2)
    foreach volts 1.71 1.8 1.89
      alter vcode4 dc = bit4*$volts
      alter vcode3 dc = bit3*$volts
      alter vcode2 dc = bit2*$volts
      alter vcode1 dc = bit1*$volts
      alter vcode0 dc = bit0*$volts
      alter vbias dc = $volts
      alter vload dc = $volts
      op
      let unit_nbias = i(vprobenbias)*1e6
      let unit_pbias = i(vprobepbias)*1e6
      let unit_nbias1 = i(vprobenbias1)*1e6
      let unit_pbias1 = i(vprobepbias1)*1e6
      let supply_ua = -i(vbias)*1e6
      let margin_p = v(vddl) - v(midpbias) - abs(@m.xunitpbias.msky130_fd_pr__pfet_01v8[vdsat])
      echo line temp $celsius code $step supply $volts nbias $&unit_nbias pbias $&unit_pbias nbias1 $&unit_nbias1 pbias1 $&unit_pbias1 current $&supply_ua margin_p $&margin_p pcas $&v(pcas)
    end
  end
end
.endc
.end
