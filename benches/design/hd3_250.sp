* Pomelo third harmonic at 250 MHz and 500 mVpp
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1 sin(0 0.25 250meg)
vpd pd_drive 0 0
.include benches/include/sect3_observers.inc

.control
set num_threads=1
.include benches/include/trim_search.inc

* run 500 mVpp differential at 250 MHz
* The window of 100 ns holds 25 periods of the tone and 75 of its third harmonic.
set hd3_fundamental = 250e6
set hd3_harmonic = 750e6
.include benches/include/hd3_run.inc
.endc
.end
