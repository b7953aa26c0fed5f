* Ring margin of a loop that never turns
* expect: failure
* A one-pole negative loop never reaches 180 degrees, so no ring margin can
* be found and no result may be printed, not even the stale figure of an
* earlier loop.
ga driver 0 receiver 0 1m
cdriver driver 0 1p
rdriver driver 0 10k
cgate receiver 0 1f
vloop receiver driver dc 0 ac 0
iloop 0 receiver dc 0 ac 0
.control
set num_threads=1
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = driver
set loop_receiver = receiver
.include benches/include/loop_gain.inc
let ring_margin = 10
.include benches/include/ring_margin.inc
echo "result ring margin = $&ring_margin"
.endc
.end
