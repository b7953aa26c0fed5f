* Fit the three sections at one code
* Takes model_code, trim_high and model_dir, drives the code and prints, as
* "parameter" lines, each section's f0, Q, zero, DC gain and complex gain at
* 240 MHz, fitted inside the whole filter, and writes the sweep to a file
* named by model_condition and the code. One sweep serves every section,
* since each operating point costs far more than its frequency points.
let trim_apply = $model_code
.include benches/include/trim_apply.inc
ac lin 225 2meg 450meg
set sweep_plot = $curplot
let sweep_section1 = (v(xdut.mid1p) - v(xdut.mid1n))/(v(vinp) - v(vinn))
let sweep_section2 = (v(xdut.mid2p) - v(xdut.mid2n))/(v(xdut.mid1p) - v(xdut.mid1n))
let sweep_section3 = (v(voutp) - v(voutn))/(v(xdut.mid2p) - v(xdut.mid2n))
let sweep_filter = v(voutp) - v(voutn)
wrdata $model_dir/$model_condition$model_code sweep_section1 sweep_section2 sweep_section3 sweep_filter

* scale the bands with section 3's peak
* The bands are those of the loop bench (150, 210 and 320 MHz) at a peak of
* 254 MHz. Fixed bands fail at low codes, where section 3's input current
* peaks inside section 2's band.
let sweep_size3 = abs(sweep_section3)
let sweep_peak = vecmax((sweep_size3 ge vecmax(sweep_size3))*real(frequency))
let sweep_step = real(frequency[1] - frequency[0])
let sweep_first = real(frequency[0])
let band_last1 = floor((sweep_peak*150/254 - sweep_first)/sweep_step + 0.5)
let band_last2 = floor((sweep_peak*210/254 - sweep_first)/sweep_step + 0.5)
let band_last3 = floor((sweep_peak*320/254 - sweep_first)/sweep_step + 0.5)
let band_at240 = floor((240e6 - sweep_first)/sweep_step + 0.5)
let sweep_peak_mhz = sweep_peak/1e6
echo "parameter code $model_code peak_mhz $&sweep_peak_mhz"

* fit each section over its band
foreach model_section 1 2 3
  setplot $sweep_plot
  let band_response = sweep_section$model_section
  let band_gain = real(band_response[0])
  let band_real = real(band_response[band_at240])
  let band_imag = imag(band_response[band_at240])
  echo "parameter code $model_code section$model_section gain $&band_gain"
  echo "parameter code $model_code section$model_section h240 $&band_real $&band_imag"
  let band_frequency = frequency[0, band_last$model_section]
  let band_response = band_response[0, band_last$model_section]
  setplot new
  let frequency = {$sweep_plot}.band_frequency
  let section_response = {$sweep_plot}.band_response
  .include benches/include/section_fit.inc
  echo "parameter code $model_code section$model_section f0_mhz $&section_f0_mhz"
  echo "parameter code $model_code section$model_section q $&section_q"
  echo "parameter code $model_code section$model_section zero_mhz $&section_zero_mhz"
  echo "parameter code $model_code section$model_section fit_error $&section_fit_error"
end
setplot $sweep_plot
