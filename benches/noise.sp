* Pomelo input noise
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* integrate the input-referred noise
* ngspice's KLU solver breaks .noise, so the sparse solver is kept here. The
* two 100 ohm source resistors add about 30 uV to the figure. A linear grid
* of 0.5 MHz steps ends exactly at 264 MHz, where the density climbs
* steeply; a decade grid would stop at its last point below it.
option sparse
noise v(voutp, voutn) vsignal lin 527 1meg 264meg
let vn_in_uv = 1e6*inoise_total
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
