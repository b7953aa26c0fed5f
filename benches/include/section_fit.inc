* Section fit over a band
* Takes section_response, a section's complex gain over an ac sweep whose
* first point is near DC and whose last is at or above f0, and fits
* H(s) = G (1 + s tz)/(1 + s a1 + s^2 a2) by least squares with the zero
* free. Leaves section_f0_mhz, section_q, section_zero_mhz (negative for a
* zero in the right half-plane, 0 where there is none) and section_fit_error,
* the largest error of the fit relative to the response. A response that no
* such biquad matches within 5 % leaves no f0 and no Q, so a figure taken from
* it fails.
unlet section_f0_mhz
unlet section_q
unlet section_zero_mhz

* normalise gain and frequency
let fit_points = length(section_response)
let fit_last = fit_points - 1
let fit_h = section_response/abs(section_response[0])
let fit_hr = real(fit_h)
let fit_hi = imag(fit_h)
let fit_norm_hz = real(frequency[fit_last])
let fit_u = real(frequency)/fit_norm_hz
let fit_u2 = fit_u*fit_u
let fit_size2 = fit_hr*fit_hr + fit_hi*fit_hi

* normal equations of the linearised fit
* Rows: -u hi x1 - u^2 hr x2 = 1 - hr and u hr x1 - u^2 hi x2 - u x3 = -hi,
* with x1 = a1 wn, x2 = a2 wn^2 and x3 = tz wn. Terms that cancel are left out.
let fit_m11 = fit_points*mean(fit_u2*fit_size2)
let fit_m13 = -fit_points*mean(fit_u2*fit_hr)
let fit_m22 = fit_points*mean(fit_u2*fit_u2*fit_size2)
let fit_m23 = fit_points*mean(fit_u2*fit_u*fit_hi)
let fit_m33 = fit_points*mean(fit_u2)
let fit_v1 = -fit_points*mean(fit_u*fit_hi)
let fit_v2 = fit_points*mean(fit_u2*(fit_size2 - fit_hr))
let fit_v3 = fit_points*mean(fit_u*fit_hi)

* solve by Cramer's rule, with m12 = 0
let fit_det = fit_m11*(fit_m22*fit_m33 - fit_m23*fit_m23) - fit_m13*fit_m13*fit_m22
let fit_x1 = (fit_v1*(fit_m22*fit_m33 - fit_m23*fit_m23) + fit_m13*(fit_v2*fit_m23 - fit_m22*fit_v3))/fit_det
let fit_x2 = (fit_m11*(fit_v2*fit_m33 - fit_m23*fit_v3) + fit_v1*fit_m23*fit_m13 - fit_m13*fit_m13*fit_v2)/fit_det
let fit_x3 = (fit_m11*(fit_m22*fit_v3 - fit_v2*fit_m23) - fit_v1*fit_m22*fit_m13)/fit_det

* compare the fitted biquad with the response
let fit_model = (1 + j(fit_u*fit_x3))/(1 - fit_u2*fit_x2 + j(fit_u*fit_x1))
let section_fit_error = vecmax(abs(fit_model - fit_h)/abs(fit_h))

* keep a fit that matches
if fit_x1 > 0 and fit_x2 > 0 and section_fit_error < 0.05
  let section_f0_mhz = fit_norm_hz/(1e6*sqrt(fit_x2))
  let section_q = sqrt(fit_x2)/fit_x1
  let section_zero_mhz = 0
  if abs(fit_x3) > 1e-6
    let section_zero_mhz = fit_norm_hz/(1e6*fit_x3)
  end
else
  echo "fit: the response is no biquad, largest error $&section_fit_error"
end
