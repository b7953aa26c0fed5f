* Pomelo passband and stopband
.include cells/pomelo_lpf.spice
.include benches/include/fixture.inc
vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 0

.control
set num_threads=1
.include benches/include/trim_search.inc

* sweep the held code at the run condition
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "atten_528_db = $&response_atten_528"
echo "ripple_db = $&response_ripple"
echo "bw_mhz = $&response_bw_mhz"
echo "gain_db = $&response_reference"

* keep the response for the datasheet plots
let response_phase = 180/pi*cph(v(voutp) - v(voutn))
wrdata ac_response.txt response_gain response_phase
.endc
.end
