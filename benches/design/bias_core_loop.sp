* Pomelo bias CTAT core loop gain and start-up

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_bias.spice
.param supply=1.8
.temp 27

* supplies
vbias vdd 0 {supply}

* power-down released at 100 ns for the start-up run, held low by vhold for the loop run
vpd drivestep 0 pulse({supply} 0 100n 100p 100p 1 2)
vhold drivepd drivestep dc {-supply}
rpd drivepd pd 100

* PTAT pfet rail as in the block, 10 uA into eight ptatp units
bptat ptatp 0 i = 10u*(temper + 273.15)/300.15
xptatp0 ptatp ptatp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* CTAT pfet rail as the load of the output replica
xctatp feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=26.64 ps=26.64

* core with its loop broken between the drive and the amplifier gate
xcore vdd 0 vdd ptatp feed gate drive sense pd pomelo_bias_core
vloop sense drive dc 0 ac 0
iloop 0 sense dc 0 ac 0

.control
set num_threads=1
option sparse

* operating point with power-down low
op
print v(gate) v(drive) v(feed) @m.xcore.xresistor.msky130_fd_pr__nfet_01v8[id]
let gate_op = v(gate)


* loop gain by double injection
set loop_vsource = vloop
set loop_isource = iloop
set loop_driver = drive
set loop_receiver = sense
.include ../include/loop_gain.inc
.include ../include/phase_margin.inc
let dc_gain_db = db(loop_gain[0])
print dc_gain_db margin_deg margin_crossover_mhz

* start-up from power-down release
alter vhold dc = 0
tran 0.1n 400n
meas tran gate_final avg v(gate) from=350n to=400n
let gate_error = abs(v(gate) - gate_final)
let gate_band = 0.01*gate_final
meas tran gate_exit when gate_error=gate_band cross=last
let startup_ns = (gate_exit - 100n)*1e9
let stuck = abs(gate_final - op1.gate_op)
print gate_final startup_ns stuck
.endc
.end
