* loop gain by double injection
* The caller sets loop_vsource, loop_isource, loop_driver and loop_receiver
* to the series source, the shunt source and the two nodes of its break.

* inject voltage
alter $loop_vsource acmag = 1
alter $loop_isource acmag = 0
ac dec 40 1meg 20g
set loop_voltage_plot = $curplot
let loop_tv = -v($loop_driver)/v($loop_receiver)

* inject current
alter $loop_vsource acmag = 0
alter $loop_isource acmag = 1
ac dec 40 1meg 20g
let loop_tv = {$loop_voltage_plot}.loop_tv
let loop_ti = i($loop_vsource)/(1 - i($loop_vsource))
let loop_gain = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)

* leave the injection off
alter $loop_isource acmag = 0
