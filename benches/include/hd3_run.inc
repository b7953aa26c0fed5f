* Third harmonic of a differential tone through the trimmed filter
* Takes hd3_fundamental and hd3_harmonic in Hz from the deck, runs the
* transient with the deck's tone and prints the harmonic, each section's
* share of it and the headroom of every signal-path device.

save v(voutp) v(voutn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n) v(xdut.xsect1.xp) v(xdut.xsect1.xn) v(xdut.xsect1.xhalfp.rail) v(xdut.xsect1.xhalfn.rail) v(xdut.xsect1.xhalfp.top) v(xdut.xsect1.xhalfn.top) v(xdut.xsect2.xp) v(xdut.xsect2.xn) v(xdut.xsect2.xhalfp.sinkmiddle) v(xdut.xsect2.xhalfn.sinkmiddle) v(xdut.xsect2.xhalfp.middle) v(xdut.xsect2.xhalfn.middle) v(xdut.xsect2.xhalfp.top) v(xdut.xsect2.xhalfn.top) v(xdut.sect3dp) v(xdut.sect3dn) v(xdut.xsect3.xhalfp_middleo) v(xdut.xsect3.xhalfn_middleo) v(xdut.xsect3.xhalfp_railoutput) v(xdut.xsect3.xhalfn_railoutput)
save @m.xdut.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect1.xhalfn.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect1.xhalfn.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect1.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect1.xhalfn.xfollower.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect1.xhalfn.xfeedback.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfn.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfp.xsinkcascode.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfn.xsinkcascode.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect2.xhalfn.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect2.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfn.xfollower.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsect2.xhalfn.xfeedback.msky130_fd_pr__pfet_01v8[vdsat] @m.xobserve_m1p.msky130_fd_pr__nfet_01v8[vdsat] @m.xobserve_m1n.msky130_fd_pr__nfet_01v8[vdsat] @m.xobserve_m2p.msky130_fd_pr__nfet_01v8[vdsat] @m.xobserve_m2n.msky130_fd_pr__nfet_01v8[vdsat] @m.xobserve_sourcep.msky130_fd_pr__pfet_01v8[vdsat] @m.xobserve_sourcen.msky130_fd_pr__pfet_01v8[vdsat] @m.xobserve_cascodep.msky130_fd_pr__pfet_01v8[vdsat] @m.xobserve_cascoden.msky130_fd_pr__pfet_01v8[vdsat]
tran 10p 150n 50n 10p

* smallest drain-to-source voltages from node voltages
* Each half's y is the other half's output, so halfp's IBP device ends on the
* n output. Section 3's M2 is the nfet from o to vss. Section 3 runs
* extracted and flat, so its inner nets are named xhalfp_middleo.
let smaller_first = vecmin(v(xdut.xsect1.xp))
let smaller_second = vecmin(v(xdut.xsect1.xn))
.include benches/include/keep_smaller.inc
set sink1_vds = $&smaller
let smaller_first = vecmin(v(xdut.xsect1.xhalfp.rail) - v(xdut.mid1n))
let smaller_second = vecmin(v(xdut.xsect1.xhalfn.rail) - v(xdut.mid1p))
.include benches/include/keep_smaller.inc
set source1_vds = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xp))
let smaller_second = vecmin(v(xdut.xsect2.xn))
.include benches/include/keep_smaller.inc
set sink2_vds = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xhalfp.middle) - v(xdut.mid2n))
let smaller_second = vecmin(v(xdut.xsect2.xhalfn.middle) - v(xdut.mid2p))
.include benches/include/keep_smaller.inc
set source2_vds = $&smaller
let smaller_first = vecmin(v(xdut.sect3dp) - v(voutp))
let smaller_second = vecmin(v(xdut.sect3dn) - v(voutn))
.include benches/include/keep_smaller.inc
set follower3_vds = $&smaller
let smaller_first = vecmin(v(voutp))
let smaller_second = vecmin(v(voutn))
.include benches/include/keep_smaller.inc
set feedback3_vds = $&smaller
let smaller_first = vecmin(v(xdut.xsect3.xhalfp_middleo) - v(voutp))
let smaller_second = vecmin(v(xdut.xsect3.xhalfn_middleo) - v(voutn))
.include benches/include/keep_smaller.inc
set cascode3_vds = $&smaller

* smallest Vds - Vdsat over the run of every signal-path device
* Sections 1 and 2 take vdsat from their own devices, section 3 from its
* observers.
let smaller_first = vecmin(v(xdut.xsect1.xp) - abs(@m.xdut.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect1.xn) - abs(@m.xdut.xsect1.xhalfn.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect1_sink_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect1.xhalfp.rail) - v(xdut.mid1n) - abs(@m.xdut.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect1.xhalfn.rail) - v(xdut.mid1p) - abs(@m.xdut.xsect1.xhalfn.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect1_source_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect1.xhalfp.top) - v(xdut.xsect1.xp) - abs(@m.xdut.xsect1.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect1.xhalfn.top) - v(xdut.xsect1.xn) - abs(@m.xdut.xsect1.xhalfn.xfollower.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect1_m1_margin = $&smaller
let smaller_first = vecmin(v(xdut.mid1n) - v(xdut.xsect1.xp) - abs(@m.xdut.xsect1.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.mid1p) - v(xdut.xsect1.xn) - abs(@m.xdut.xsect1.xhalfn.xfeedback.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect1_m2_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xhalfp.sinkmiddle) - abs(@m.xdut.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect2.xhalfn.sinkmiddle) - abs(@m.xdut.xsect2.xhalfn.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect2_sink_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xp) - v(xdut.xsect2.xhalfp.sinkmiddle) - abs(@m.xdut.xsect2.xhalfp.xsinkcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect2.xn) - v(xdut.xsect2.xhalfn.sinkmiddle) - abs(@m.xdut.xsect2.xhalfn.xsinkcascode.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect2_sink_cascode_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xhalfp.middle) - v(xdut.mid2n) - abs(@m.xdut.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect2.xhalfn.middle) - v(xdut.mid2p) - abs(@m.xdut.xsect2.xhalfn.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect2_source_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect2.xhalfp.top) - v(xdut.xsect2.xp) - abs(@m.xdut.xsect2.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect2.xhalfn.top) - v(xdut.xsect2.xn) - abs(@m.xdut.xsect2.xhalfn.xfollower.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect2_m1_margin = $&smaller
let smaller_first = vecmin(v(xdut.mid2n) - v(xdut.xsect2.xp) - abs(@m.xdut.xsect2.xhalfp.xfeedback.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.mid2p) - v(xdut.xsect2.xn) - abs(@m.xdut.xsect2.xhalfn.xfeedback.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect2_m2_margin = $&smaller
let smaller_first = vecmin(v(xdut.sect3dp) - v(voutp) - abs(@m.xobserve_m1p.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.sect3dn) - v(voutn) - abs(@m.xobserve_m1n.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect3_m1_margin = $&smaller
let smaller_first = vecmin(v(voutp) - abs(@m.xobserve_m2p.msky130_fd_pr__nfet_01v8[vdsat]))
let smaller_second = vecmin(v(voutn) - abs(@m.xobserve_m2n.msky130_fd_pr__nfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect3_m2_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect3.xhalfp_railoutput) - v(xdut.xsect3.xhalfp_middleo) - abs(@m.xobserve_sourcep.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect3.xhalfn_railoutput) - v(xdut.xsect3.xhalfn_middleo) - abs(@m.xobserve_sourcen.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect3_source_margin = $&smaller
let smaller_first = vecmin(v(xdut.xsect3.xhalfp_middleo) - v(voutp) - abs(@m.xobserve_cascodep.msky130_fd_pr__pfet_01v8[vdsat]))
let smaller_second = vecmin(v(xdut.xsect3.xhalfn_middleo) - v(voutn) - abs(@m.xobserve_cascoden.msky130_fd_pr__pfet_01v8[vdsat]))
.include benches/include/keep_smaller.inc
set sect3_cascode_margin = $&smaller

* compare the harmonic with the tone
linearize v(voutp) v(voutn) v(xdut.mid1p) v(xdut.mid1n) v(xdut.mid2p) v(xdut.mid2n)
let tone_signal = v(voutp) - v(voutn)
set tone_frequency = $hd3_fundamental
.include benches/include/tone_amplitude.inc
let fundamental = tone_amplitude
set tone_frequency = $hd3_harmonic
.include benches/include/tone_amplitude.inc
let hd3_dbc = 20*log10(tone_amplitude/fundamental)
let fundamental_mv = 1000*fundamental
set hd3_value = $&hd3_dbc
set fundamental_value = $&fundamental_mv

* keep the harmonic phasor at each section output
set harmonic_out_re = $&tone_cosine
let tone_sine = -tone_sine
set harmonic_out_im = $&tone_sine
let tone_signal = v(xdut.mid1p) - v(xdut.mid1n)
.include benches/include/tone_amplitude.inc
set harmonic_mid1_re = $&tone_cosine
let tone_sine = -tone_sine
set harmonic_mid1_im = $&tone_sine
let tone_signal = v(xdut.mid2p) - v(xdut.mid2n)
.include benches/include/tone_amplitude.inc
set harmonic_mid2_re = $&tone_cosine
let tone_sine = -tone_sine
set harmonic_mid2_im = $&tone_sine

* split the output harmonic into the share born in each section
* Each section's harmonic is carried to the output by the small-signal gain
* of the sections after it at the harmonic, so the three shares add up to the
* output harmonic exactly and a cancellation shows as shares larger than
* their sum.
ac lin 1 $hd3_harmonic $hd3_harmonic
let gain_sect2 = (v(xdut.mid2p) - v(xdut.mid2n))/(v(xdut.mid1p) - v(xdut.mid1n))
let gain_sect3 = (v(voutp) - v(voutn))/(v(xdut.mid2p) - v(xdut.mid2n))
let harmonic_mid1 = $harmonic_mid1_re + j($harmonic_mid1_im)
let harmonic_mid2 = $harmonic_mid2_re + j($harmonic_mid2_im)
let harmonic_out = $harmonic_out_re + j($harmonic_out_im)
let share_sect1 = gain_sect3*gain_sect2*harmonic_mid1
let share_sect2 = gain_sect3*(harmonic_mid2 - gain_sect2*harmonic_mid1)
let share_sect3 = harmonic_out - gain_sect3*harmonic_mid2
let share1_dbc = 20*log10(mag(share_sect1)*1000/$fundamental_value)
let share2_dbc = 20*log10(mag(share_sect2)*1000/$fundamental_value)
let share3_dbc = 20*log10(mag(share_sect3)*1000/$fundamental_value)

echo "fundamental_mv = $fundamental_value"
echo "hd3_dbc = $hd3_value"
echo "sect1_sink_vds_v = $sink1_vds"
echo "sect1_source_vds_v = $source1_vds"
echo "sect2_sink_vds_v = $sink2_vds"
echo "sect2_source_vds_v = $source2_vds"
echo "sect3_m1_vds_v = $follower3_vds"
echo "sect3_m2_vds_v = $feedback3_vds"
echo "sect3_cascode_vds_v = $cascode3_vds"
echo "sect1_sink_margin_v = $sect1_sink_margin"
echo "sect1_source_margin_v = $sect1_source_margin"
echo "sect1_m1_margin_v = $sect1_m1_margin"
echo "sect1_m2_margin_v = $sect1_m2_margin"
echo "sect2_sink_margin_v = $sect2_sink_margin"
echo "sect2_sink_cascode_margin_v = $sect2_sink_cascode_margin"
echo "sect2_source_margin_v = $sect2_source_margin"
echo "sect2_m1_margin_v = $sect2_m1_margin"
echo "sect2_m2_margin_v = $sect2_m2_margin"
echo "sect3_m1_margin_v = $sect3_m1_margin"
echo "sect3_m2_margin_v = $sect3_m2_margin"
echo "sect3_source_margin_v = $sect3_source_margin"
echo "sect3_cascode_margin_v = $sect3_cascode_margin"
echo "sect1_share_dbc = $&share1_dbc"
echo "sect2_share_dbc = $&share2_dbc"
echo "sect3_share_dbc = $&share3_dbc"
