* Section f0 and Q from one frequency
* Takes section_response, a section's complex gain with its first point near
* DC, whose magnitude sets the DC gain, and its last at the fit frequency, and section_zero, 1 for the high-Q
* form with its zero at Q f0 and 0 for the all-pole form. Leaves
* section_f0_mhz and section_q.
let fit_last = length(section_response) - 1
let fit_gain = section_response[fit_last]/abs(section_response[0])
let fit_omega = 2*pi*real(frequency[fit_last])
if $section_zero = 1
  let fit_inverse = 1/(1/fit_gain - 1)
  let fit_omega0 = fit_omega*sqrt(-real(fit_inverse))
  let fit_q = -fit_omega0/(fit_omega*imag(fit_inverse))
else
  let fit_inverse = 1/fit_gain
  let fit_omega0 = fit_omega/sqrt(1 - real(fit_inverse))
  let fit_q = fit_omega/(fit_omega0*imag(fit_inverse))
end
let section_f0_mhz = fit_omega0/(2*pi*1e6)
let section_q = fit_q
