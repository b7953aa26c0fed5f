* Section 3 unit current trim
* Leaves trimmed_unit, the unit current that puts f0 on f0_target at 27 C
* and 1.8 V, and trim_slope, the exponent of f0 against the unit current.

* Secant steps on ln f0 against ln Iu. Every ac run opens a new plot that
* hides the vectors of the last one, so the search is carried in variables.
set trim_unit = 25e-6
set trim_slope = 0.5
set trim_last_unit = 0
set trim_last_f0 = 0
set trim_step = 0
alterparam supply = 1.8
option temp = 27
repeat 8
  alterparam unit = $trim_unit
  reset
  ac lin 60 1meg 320meg
  let section_response = (v(outp) - v(outn))/(v(inp) - v(inn))
  .include ../include/section_fit.inc
  echo "step $trim_step unit $trim_unit f0_mhz $&section_f0_mhz q $&section_q"
  if $trim_step > 0
    let trim_slope = ln(section_f0_mhz/$trim_last_f0)/ln($trim_unit/$trim_last_unit)
    set trim_slope = $&trim_slope
  end
  set trim_last_unit = $trim_unit
  set trim_last_f0 = $&section_f0_mhz
  let trim_error = abs(section_f0_mhz/$f0_target - 1)
  if trim_error < 0.001
    break
  end
  let trim_next = $trim_unit*exp(ln($f0_target/section_f0_mhz)/$trim_slope)
  set trim_unit = $&trim_next
  let trim_next_step = $trim_step + 1
  set trim_step = $&trim_next_step
end
set trimmed_unit = $trim_last_unit
echo "trimmed_unit = $trimmed_unit"
echo "f0 exponent a = $trim_slope"
