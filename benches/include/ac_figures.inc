* Figures of the differential response
* Takes an ac plot from 1 MHz to at least 600 MHz and leaves the -3 dB
* bandwidth against the 10 MHz gain, the attenuation at 528 MHz and the
* peak-to-peak ripple from 1 to 200 MHz.
* clear the last sweep's figures
* A failed measure keeps its old value, so each figure is removed first.
unlet response_reference response_bandwidth response_at_528 response_high response_low
unlet response_bw_mhz response_atten_528 response_ripple
let response_gain = db(v(voutp) - v(voutn))
meas ac response_reference find response_gain at=10meg
let response_edge = response_reference - 3
meas ac response_bandwidth when response_gain=$&response_edge fall=last
meas ac response_at_528 find response_gain at=528meg
meas ac response_high max response_gain from=1meg to=200meg
meas ac response_low min response_gain from=1meg to=200meg
let response_bw_mhz = response_bandwidth/1e6
let response_atten_528 = response_reference - response_at_528
let response_ripple = response_high - response_low
