* Pomelo bench fixture

* supply
vsupply vdd 0 {vdd}

* PTAT bench reference
* The include path is resolved from this file's folder.
.include reference.inc
xreference iref pomelo_bench_reference

* differential input at 0.9 V common mode through 100 ohm
* The deck drives signal_difference with its own source (vsignal).
vcommon input_common 0 0.9
esignalp signal_plus input_common signal_difference 0 0.5
esignaln signal_minus input_common signal_difference 0 -0.5
rsourcep signal_plus vinp 100
rsourcen signal_minus vinn 100

* trim code and power-down through 100 ohm
* The deck drives pd_drive with its own source (vpd).
vcode4 code4_drive 0 0
vcode3 code3_drive 0 0
vcode2 code2_drive 0 0
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
rcode4 code4_drive code4 100
rcode3 code3_drive code3 100
rcode2 code2_drive code2 100
rcode1 code1_drive code1 100
rcode0 code0_drive code0 100
rpd pd_drive pd 100

* filter and its ADC load
xdut vdd 0 vinp vinn voutp voutn iref code4 code3 code2 code1 code0 pd pomelo_lpf
cloadp voutp 0 250f
cloadn voutn 0 250f
