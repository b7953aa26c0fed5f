* Pomelo bias DC, trim and power-down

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

* code and power-down drivers through 100 ohm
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
vpd drivepd 0 0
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

* one section unit on each line, drain at the diode voltage and at 0.9 V
vprobn probn probnx 0
eprobn probnx 0 nbias 0 1
vprobp probp probpx 0
eprobp probpx 0 pbias 0 1
xprobn probn nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobpsw probprail pd vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprobp probp pbias probprail vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmidn midn 0 0.9
xmidn midn nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmidp midp 0 0.9
xmidpsw midprail pd vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmidp midp pbias midprail vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded units for headroom
vcasn casn 0 0.3
xcasn1 casnmid nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasn2 casn ncas casnmid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcasp casp 0 1.25
xcaspsw casprail pd vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp1 caspmid pbias casprail vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp2 casp pcas caspmid vddl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
option sparse

* operating point at code 14
op
let unit_n = -i(vprobn)*1e6
let unit_p = i(vprobp)*1e6
let unit_n_09 = -i(vmidn)*1e6
let unit_p_09 = i(vmidp)*1e6
let cascoded_n_03 = -i(vcasn)*1e6
let cascoded_p_125 = i(vcasp)*1e6
let supply_ua = -i(vbias)*1e6
let ctat_share_p = @m.xbias.xctatp.msky130_fd_pr__nfet_01v8[id]/(2*@m.xbias.xmixp0.msky130_fd_pr__pfet_01v8[id])
let ctat_share_n = @m.xbias.xctatn.msky130_fd_pr__nfet_01v8[id]/(2*abs(@m.xbias.xrefn0.msky130_fd_pr__pfet_01v8[id]))
print unit_n unit_p unit_n_09 unit_p_09 cascoded_n_03 cascoded_p_125 supply_ua ctat_share_p ctat_share_n
print v(nbias) v(pbias) v(ncas) v(pcas) v(casnmid) v(caspmid)
let margin_n = v(casnmid) - @m.xcasn1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = 1.8 - v(caspmid) - abs(@m.xcasp1.msky130_fd_pr__pfet_01v8[vdsat])
print margin_n margin_p

* code sweep 0 to 31
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($step/16)
  let bit3 = floor($step/8) - 2*floor($step/16)
  let bit2 = floor($step/4) - 2*floor($step/8)
  let bit1 = floor($step/2) - 2*floor($step/4)
  let bit0 = $step - 2*floor($step/2)
  alter vcode4 dc = bit4*1.8
  alter vcode3 dc = bit3*1.8
  alter vcode2 dc = bit2*1.8
  alter vcode1 dc = bit1*1.8
  alter vcode0 dc = bit0*1.8
  op
  let unit_n = -i(vprobn)*1e6
  let unit_p = i(vprobp)*1e6
  let ratio = unit_p/unit_n
  echo code $step nbias_unit_ua $&unit_n pbias_unit_ua $&unit_p p_over_n $&ratio
  if $step = 0
    set first_n = "$&unit_n"
    set first_p = "$&unit_p"
  end
end
let span_n = unit_n/$first_n
let span_p = unit_p/$first_p
let span_ideal = 56/25
print span_n span_p span_ideal

* temperature at code 14
alter vcode4 dc = 0
alter vcode3 dc = 1.8
alter vcode2 dc = 1.8
alter vcode1 dc = 1.8
alter vcode0 dc = 0
foreach celsius -40 27 85
  option temp=$celsius
  op
  let unit_n = -i(vprobn)*1e6
  let unit_p = i(vprobp)*1e6
  let reference = i(vrefsupply)*-1e6
  let ptat = 25*($celsius + 273.15)/300.15
  echo temp $celsius nbias_unit_ua $&unit_n pbias_unit_ua $&unit_p ptat_ua $&ptat iref_ua $&reference
end
option temp=27

* power-down leakage at tt
alter vpd dc = 1.8
op
let leakage_na = -i(vbias)*1e9
print leakage_na v(nbias) v(pbias) v(ncas) v(pcas) v(pd_n) v(iref)
.endc
.end
