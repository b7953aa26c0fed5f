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
save v(voutp) v(voutn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n) v(xdut.xsect1.xp) v(xdut.xsect1.xn) v(xdut.xsect1.xhalfp.rail) v(xdut.xsect1.xhalfn.rail) v(xdut.xsect2.xp) v(xdut.xsect2.xn) v(xdut.xsect2.xhalfp.middle) v(xdut.xsect2.xhalfn.middle) v(xdut.sect3dp) v(xdut.sect3dn) v(xdut.xsect3.xhalfp_middleo) v(xdut.xsect3.xhalfn_middleo)
tran 10p 150n 50n 10p
linearize v(voutp) v(voutn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n) v(xdut.xsect1.xp) v(xdut.xsect1.xn) v(xdut.xsect1.xhalfp.rail) v(xdut.xsect1.xhalfn.rail) v(xdut.xsect2.xp) v(xdut.xsect2.xn) v(xdut.xsect2.xhalfp.middle) v(xdut.xsect2.xhalfn.middle) v(xdut.sect3dp) v(xdut.sect3dn) v(xdut.xsect3.xhalfp_middleo) v(xdut.xsect3.xhalfn_middleo)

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
* Each half's y is the other half's output, so halfp's IBP device ends on the
* n output. Section 3's M2 is the nfet from o to vss. Section 3 runs
* extracted and flat, so its inner nets are named xhalfp_middleo.
let smaller_first = vecmin(v(xdut.xsect1.xp))
let smaller_second = vecmin(v(xdut.xsect1.xn))
.include benches/include/keep_smaller.inc
let sink1_vds = smaller
let smaller_first = vecmin(v(xdut.xsect1.xhalfp.rail) - v(xdut.mid1n))
let smaller_second = vecmin(v(xdut.xsect1.xhalfn.rail) - v(xdut.mid1p))
.include benches/include/keep_smaller.inc
let source1_vds = smaller
let smaller_first = vecmin(v(xdut.xsect2.xp))
let smaller_second = vecmin(v(xdut.xsect2.xn))
.include benches/include/keep_smaller.inc
let sink2_vds = smaller
let smaller_first = vecmin(v(xdut.xsect2.xhalfp.middle) - v(xdut.mid2n))
let smaller_second = vecmin(v(xdut.xsect2.xhalfn.middle) - v(xdut.mid2p))
.include benches/include/keep_smaller.inc
let source2_vds = smaller
let smaller_first = vecmin(v(xdut.sect3dp) - v(voutp))
let smaller_second = vecmin(v(xdut.sect3dn) - v(voutn))
.include benches/include/keep_smaller.inc
let follower3_vds = smaller
let smaller_first = vecmin(v(voutp))
let smaller_second = vecmin(v(voutn))
.include benches/include/keep_smaller.inc
let feedback3_vds = smaller
let smaller_first = vecmin(v(xdut.xsect3.xhalfp_middleo) - v(voutp))
let smaller_second = vecmin(v(xdut.xsect3.xhalfn_middleo) - v(voutn))
.include benches/include/keep_smaller.inc
let cascode3_vds = smaller
echo "fundamental_mv = $&fundamental_mv"
echo "hd3_dbc = $&hd3_dbc"
echo "sect1_sink_vds_v = $&sink1_vds"
echo "sect1_source_vds_v = $&source1_vds"
echo "sect2_sink_vds_v = $&sink2_vds"
echo "sect2_source_vds_v = $&source2_vds"
echo "sect3_m1_vds_v = $&follower3_vds"
echo "sect3_m2_vds_v = $&feedback3_vds"
echo "sect3_cascode_vds_v = $&cascode3_vds"
.endc
.end
