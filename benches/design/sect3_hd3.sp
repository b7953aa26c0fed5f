* Section 3 third harmonic and headroom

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
* A 400 mVpp differential tone at 80 MHz, 100 mV peak on each side.
vinp sourcep 0 dc {common} ac 0.5 sin({common} 0.1 80meg 0 0 0)
vinn sourcen 0 dc {common} ac -0.5 sin({common} 0.1 80meg 0 0 180)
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

* distortion and levels at the ends of the supply and temperature range
set supplies = ( 1.71 1.8 1.89 )
set temperatures = ( -40 27 85 )
foreach index 1 2 3
  set supply = $supplies[$index]
  set celsius = $temperatures[$index]
  alterparam supply = $supply
  alterparam unit = $trimmed_unit
  reset
  option temp = $celsius

  * print each device's drain-to-source and saturation voltages
  op
  echo "levels supply $supply temp $celsius"
  foreach device xfollower.msky130_fd_pr__nfet_01v8 xfeedback.msky130_fd_pr__nfet_01v8 xsourced.msky130_fd_pr__pfet_01v8 xcascoded.msky130_fd_pr__pfet_01v8 xsourceo.msky130_fd_pr__pfet_01v8 xcascodeo.msky130_fd_pr__pfet_01v8
    let device_vds = abs(@m.xsect3.xhalfp.{$device}[vds])
    let device_vdsat = abs(@m.xsect3.xhalfp.{$device}[vdsat])
    let device_margin = device_vds - device_vdsat
    echo "device $device vds $&device_vds vdsat $&device_vdsat margin $&device_margin"
  end

  * print the drop across each power-down switch, in triode by design
  let switch_drain = abs(@m.xsect3.xhalfp.xswitchd.msky130_fd_pr__pfet_01v8[vds])
  let switch_output = abs(@m.xsect3.xhalfp.xswitcho.msky130_fd_pr__pfet_01v8[vds])
  echo "switch drain_vds $&switch_drain output_vds $&switch_output"
  let vdsat_follower = @m.xsect3.xhalfp.xfollower.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat_feedback = @m.xsect3.xhalfp.xfeedback.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat_sourced = abs(@m.xsect3.xhalfp.xsourced.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_cascoded = abs(@m.xsect3.xhalfp.xcascoded.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_sourceo = abs(@m.xsect3.xhalfp.xsourceo.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_cascodeo = abs(@m.xsect3.xhalfp.xcascodeo.msky130_fd_pr__pfet_01v8[vdsat])
  set vdsat_list = ( $&vdsat_follower $&vdsat_feedback $&vdsat_sourced $&vdsat_cascoded $&vdsat_sourceo $&vdsat_cascodeo )

  * run the tone to steady state and keep the last four periods
  tran 20p 150n 100n
  let swing_follower = min(v(dp) - v(outp), v(dn) - v(outn))
  let swing_feedback = min(v(outp), v(outn))
  let swing_sourced = min(v(xsect3.xhalfp.railsource) - v(xsect3.xhalfp.middled), v(xsect3.xhalfn.railsource) - v(xsect3.xhalfn.middled))
  let swing_cascoded = min(v(xsect3.xhalfp.middled) - v(dp), v(xsect3.xhalfn.middled) - v(dn))
  let swing_sourceo = min(v(xsect3.xhalfp.railoutput) - v(xsect3.xhalfp.middleo), v(xsect3.xhalfn.railoutput) - v(xsect3.xhalfn.middleo))
  let swing_cascodeo = min(v(xsect3.xhalfp.middleo) - v(outp), v(xsect3.xhalfn.middleo) - v(outn))
  let peak_follower = vecmin(swing_follower) - $vdsat_list[1]
  let peak_feedback = vecmin(swing_feedback) - $vdsat_list[2]
  let peak_sourced = vecmin(swing_sourced) - $vdsat_list[3]
  let peak_cascoded = vecmin(swing_cascoded) - $vdsat_list[4]
  let peak_sourceo = vecmin(swing_sourceo) - $vdsat_list[5]
  let peak_cascodeo = vecmin(swing_cascodeo) - $vdsat_list[6]
  echo "peak supply $supply temp $celsius follower $&peak_follower feedback $&peak_feedback sourced $&peak_sourced cascoded $&peak_cascoded sourceo $&peak_sourceo cascodeo $&peak_cascodeo"

  * take the harmonics by a sum over whole periods
  let tone_out = v(outp) - v(outn)
  linearize tone_out
  let tone_points = length(tone_out) - 1
  let tone_wave = tone_out[0, tone_points - 1]
  let tone_time = time[0, tone_points - 1]
  let phase1 = 2*pi*80e6*tone_time
  let fundamental_v = 2*sqrt(mean(tone_wave*cos(phase1))^2 + mean(tone_wave*sin(phase1))^2)
  let second_v = 2*sqrt(mean(tone_wave*cos(2*phase1))^2 + mean(tone_wave*sin(2*phase1))^2)
  let third_v = 2*sqrt(mean(tone_wave*cos(3*phase1))^2 + mean(tone_wave*sin(3*phase1))^2)
  let hd3_dbc = db(third_v/fundamental_v)
  let hd2_dbc = db(second_v/fundamental_v)
  let gain_80_db = db(fundamental_v/0.2)
  echo "tone supply $supply temp $celsius fundamental_v $&fundamental_v hd3_dbc $&hd3_dbc hd2_dbc $&hd2_dbc gain_80_db $&gain_80_db"
end
.endc
.end
