* Pomelo third harmonic at 80 MHz
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1 sin(0 0.2 80meg)
vpd pd_drive 0 0
.include benches/include/sect3_observers.inc

.control
set num_threads=1
.include benches/include/trim_search.inc

* run 400 mVpp differential at 80 MHz
* The window of 100 ns holds 8 periods of the tone and 24 of its third harmonic.
set hd3_fundamental = 80e6
set hd3_harmonic = 240e6
.include benches/include/hd3_run.inc
.endc
.end
