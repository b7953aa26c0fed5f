* Section 3 pole frequency, Q and operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_sect3.spice
.param supply=1.8 common=1.25 unit=25u slope=1
.temp 27

* supplies, one per block for its current
vsect3 vdd3 0 {supply}
vbias vddb 0 {supply}
vpd pd 0 0
vpdn pd_n 0 {supply}

* bias stand-in for pomelo_bias, a bench fixture only
* Each cascode line sits 0.23 V inside its bias line, so a unit keeps about
* 0.23 V of Vds under a cascode of its own density.
bnbias vddb nbias i = {unit}*((temper + 273.15)/300.15)^{slope}
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
bncas ncas 0 v = v(nbias) + 0.23
bpbias pbias 0 i = {unit}*((temper + 273.15)/300.15)^{slope}
xpbiasswitch pbiasrail pd vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias pbias pbias pbiasrail vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
bpcas pcas 0 v = v(pbias) - 0.23

* section 2 output stand-in through 100 ohm
vinp sourcep 0 dc {common} ac 0.5
vinn sourcen 0 dc {common} ac -0.5
rinp sourcep inp 100
rinn sourcen inn 100

* section 3 with its output load
xsect3 vdd3 0 inp inn outp outn dp dn dp dn nbias ncas pbias pcas pd pd_n pomelo_sect3
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
set ngbehavior=hsa

* trim the unit current at 27 C and 1.8 V
set f0_target = 256.5
.include sect3_trim.inc

* f0 and Q with the trimmed current held
echo "held unit current over supply and temperature, common mode 1.25 V"
foreach supply 1.71 1.8 1.89
  foreach celsius -40 27 85
    alterparam supply = $supply
    alterparam unit = $trimmed_unit
    reset
    option temp = $celsius
    ac lin 60 1meg 320meg
    let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
    .include ../include/section_fit.inc
    echo "held supply $supply temp $celsius f0_mhz $&section_f0_mhz q $&section_q zero_mhz $&section_zero_mhz"
  end
end

* levels and Q over the input common mode
echo "input common mode window, held unit current"
foreach supply 1.71 1.8 1.89
  foreach celsius -40 27 85
    foreach common 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45
      alterparam supply = $supply
      alterparam unit = $trimmed_unit
      alterparam common = $common
      reset
      option temp = $celsius
      op
      let idd_ma = -i(vsect3)*1e3
      let o_v = v(outp)
      let d_v = v(dp)
      let m1_margin = d_v - o_v - @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat]
      let m2_margin = o_v - @m.xsect3.xhalfp.xfeedback.msky130_fd_pr__nfet_01v8[vdsat]
      let gm2_over_gds1 = @m.xsect3.xhalfp.xfeedback.msky130_fd_pr__nfet_01v8[gm]/@m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[gds]
      set window_figures = "o $&o_v d $&d_v m1_margin $&m1_margin m2_margin $&m2_margin gm2_over_gds1 $&gm2_over_gds1 idd_ma $&idd_ma"
      ac lin 60 1meg 320meg
      let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
      .include ../include/section_fit.inc
      echo "window supply $supply temp $celsius common $common $window_figures f0_mhz $&section_f0_mhz q $&section_q"
    end
  end
end
.endc
.end
