* Observers of section 3's signal-path devices
* Each observer is one finger of the device it watches, with that device's
* terminal voltages copied onto it, so its vdsat is the device's own and it
* loads nothing in the filter. The copied nets are those of the extracted
* section 3.

* copy the terminal voltages
esense_inp sense_inp 0 xdut.mid2p 0 1
esense_inn sense_inn 0 xdut.mid2n 0 1
esense_dp sense_dp 0 xdut.sect3dp 0 1
esense_dn sense_dn 0 xdut.sect3dn 0 1
esense_op sense_op 0 voutp 0 1
esense_on sense_on 0 voutn 0 1
esense_railp sense_railp 0 xdut.xsect3.xhalfp_railoutput 0 1
esense_railn sense_railn 0 xdut.xsect3.xhalfn_railoutput 0 1
esense_middlep sense_middlep 0 xdut.xsect3.xhalfp_middleo 0 1
esense_middlen sense_middlen 0 xdut.xsect3.xhalfn_middleo 0 1
esense_pbias sense_pbias 0 xdut.pbias 0 1
esense_pcas sense_pcas 0 xdut.pcas 0 1

* M1, body on o
xobserve_m1p sense_dp sense_inp sense_op sense_op sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xobserve_m1n sense_dn sense_inn sense_on sense_on sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M2 from o to vss
xobserve_m2p sense_op sense_dp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xobserve_m2n sense_on sense_dn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output source and its cascode
xobserve_sourcep sense_middlep sense_pbias sense_railp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xobserve_sourcen sense_middlen sense_pbias sense_railn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xobserve_cascodep sense_op sense_pcas sense_middlep vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xobserve_cascoden sense_on sense_pcas sense_middlen vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
