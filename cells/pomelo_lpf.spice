* Pomelo low-pass filter top level
.subckt pomelo_lpf vdd vss vinp vinn voutp voutn iref code4 code3 code2 code1 code0 pd

* bias and trim
xbias vdd vss iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas nbias1 pbias1 ncaslow pd_n pomelo_bias

* three sections in rising Q
* Sections 1 and 2 share one line pair and section 3 has the other, because
* the folded sections' capacitors are all MIM and follow its corner, while
* section 3's C1 is largely its M2 gate.
xsect1 vdd vss vinp vinn mid1p mid1n nbias1 ncas pbias1 pcas pd pd_n pomelo_sect1
xsect2 vdd vss mid1p mid1n mid2p mid2n nbias1 ncas pbias1 pcas ncaslow pd pd_n pomelo_sect2
* Section 3 brings out each half's drain node and M2 gate, and they are
* joined here, so that the loop bench can break its inner loop.
xsect3 vdd vss mid2p mid2n voutp voutn sect3dp sect3dn sect3dp sect3dn nbias ncas pbias pcas pd pd_n pomelo_sect3

* estimated wire load
* Bias lines run the length of the macro, about 200 um of metal 2 each.
cwire_nbias nbias vss 20f
cwire_ncas ncas vss 20f
cwire_pbias pbias vss 20f
cwire_nbias1 nbias1 vss 20f
cwire_pbias1 pbias1 vss 20f
cwire_pcas pcas vss 20f
cwire_ncaslow ncaslow vss 20f
cwire_pd_n pd_n vss 20f
cwire_pd pd vss 20f
cwire_mid1p mid1p vss 5f
cwire_mid1n mid1n vss 5f
cwire_mid2p mid2p vss 5f
cwire_mid2n mid2n vss 5f
.ends pomelo_lpf
