* Pomelo third harmonic at 80 MHz
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1 sin(0 0.2 80meg)
vpd pd_drive 0 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* run 400 mVpp differential at 80 MHz
* The window of 100 ns holds 8 periods of the tone and 24 of its third harmonic.
save v(voutp) v(voutn) v(xdut.xsect1.xp) v(xdut.xsect1.xn) v(xdut.xsect3.dp) v(xdut.xsect3.dn)
tran 10p 150n 50n 10p
linearize v(voutp) v(voutn) v(xdut.xsect1.xp) v(xdut.xsect1.xn) v(xdut.xsect3.dp) v(xdut.xsect3.dn)

* compare the harmonic with the tone
let tone_signal = v(voutp) - v(voutn)
set tone_frequency = 80e6
.include benches/include/tone_amplitude.inc
let fundamental = tone_amplitude
set tone_frequency = 240e6
.include benches/include/tone_amplitude.inc
let hd3_dbc = 20*log10(tone_amplitude/fundamental)
let fundamental_mv = 1000*fundamental

* smallest drain-to-source voltages from node voltages
let smaller_first = vecmin(v(xdut.xsect1.xp))
let smaller_second = vecmin(v(xdut.xsect1.xn))
.include benches/include/keep_smaller.inc
let sink1_vds = smaller
let smaller_first = vecmin(v(xdut.xsect3.dp) - v(voutp))
let smaller_second = vecmin(v(xdut.xsect3.dn) - v(voutn))
.include benches/include/keep_smaller.inc
let follower3_vds = smaller
let smaller_first = vecmin(v(voutp))
let smaller_second = vecmin(v(voutn))
.include benches/include/keep_smaller.inc
let sink3_vds = smaller
echo "fundamental_mv = $&fundamental_mv"
echo "hd3_dbc = $&hd3_dbc"
echo "sect1_sink_vds_v = $&sink1_vds"
echo "sect3_m1_vds_v = $&follower3_vds"
echo "sect3_m7_vds_v = $&sink3_vds"
.endc
.end
