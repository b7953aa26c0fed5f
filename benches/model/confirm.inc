* Measure the bandwidth at one code, temperature and supply
* Takes model_point, model_code, model_temp and model_vdd, and prints the
* bandwidth against 10 MHz as a "confirm" line.
option temp = $model_temp
alter vsupply dc = $model_vdd
set trim_high = $model_vdd
let trim_apply = $model_code
.include benches/include/trim_apply.inc
ac dec 200 1meg 2g
.include benches/include/ac_figures.inc
echo "confirm $model_point code $model_code temperature $model_temp vdd $model_vdd bandwidth_mhz $&response_bw_mhz"
