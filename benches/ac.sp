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

* peak of the passband up to the band edge
meas ac response_peak max response_gain from=1meg to=264meg
let response_peak_db = response_peak - response_reference
echo "peak_db = $&response_peak_db"

* keep the response for the datasheet plots
let response_phase = 180/pi*cph(v(voutp) - v(voutn))
wrdata ac_response.txt response_gain response_phase

* fit each section inside the filter
.include benches/include/section_fits.inc
echo "f1_mhz = $f1_value"
echo "q1 = $q1_value"
echo "gain1_db = $gain1_value"
echo "f2_mhz = $f2_value"
echo "q2 = $q2_value"
echo "gain2_db = $gain2_value"
echo "f3_mhz = $f3_value"
echo "q3 = $q3_value"
echo "gain3_db = $gain3_value"
.endc
.end
