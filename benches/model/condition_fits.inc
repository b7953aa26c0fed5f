* Fit the sections at one temperature and supply
* Takes model_condition, model_temp, model_vdd and model_dir, and fits the
* three sections at codes 3, 16 and 28.
option temp = $model_temp
alter vsupply dc = $model_vdd
set trim_high = $model_vdd
echo "parameter condition $model_condition"
echo "parameter temperature_c $model_temp"
echo "parameter vdd_v $model_vdd"
foreach model_code 3 16 28
  .include benches/model/section_fits.inc
end
