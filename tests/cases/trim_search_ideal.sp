* Trim search on an ideal one-pole filter
* The pole sits at (25 + code)/(25 + centre) x 264 MHz, so the search must keep
* the code nearer to centre, and warn when it rails.
.param vdd=1.8
.param centre=13.6
.temp 27
.subckt pomelo_lpf vdd vss vinp vinn voutp voutn iref code4 code3 code2 code1 code0 pd
bcount count vss v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
rcount count vss 1meg
bplus vss voutp i = 2*pi*264e6*(25 + v(count))/(25 + centre)*1.25e-12*(v(vinp) - v(voutp))
bminus vss voutn i = 2*pi*264e6*(25 + v(count))/(25 + centre)*1.25e-12*(v(vinn) - v(voutn))
cplus voutp vss 1p
cminus voutn vss 1p
riref iref vss 10k
.ends pomelo_lpf
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0
.control
set num_threads=1

* check each centre against its expected code
foreach case 13.6:14 13.3:13 -4:0 44:31 20.45:20 20.55:21
  set centre_value = `echo $case | cut -d: -f1`
  set expected = `echo $case | cut -d: -f2`
  alterparam centre = $centre_value
  reset
  .include benches/include/trim_search.inc
  if trim_final = $expected
    echo "pass: centre $centre_value gives code $&trim_final"
  else
    echo "fail: centre $centre_value gives code $&trim_final, expected $expected"
  end
end
.endc
.end
