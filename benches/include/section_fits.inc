* Fits of the three sections inside the filter
* Takes the trimmed filter with its ac source on and leaves f1_value, q1_value,
* f2_value, q2_value, f3_value, q3_value and zero3_value, and each section's
* gain at 1 MHz in gain1_value, gain2_value and gain3_value. Each ac run opens a
* new plot, so the figures are carried in variables.

* fit section 1
ac lin 40 1meg 150meg
let section_response = (v(xdut.mid1p) - v(xdut.mid1n))/(v(vinp) - v(vinn))
.include benches/include/section_fit.inc
set f1_value = $&section_f0_mhz
set q1_value = $&section_q
let section_gain_db = db(section_response[0])
set gain1_value = $&section_gain_db

* fit section 2
* Section 3's input current peaks near f3, because M1's drain d swings about
* Q3 times its gate there, so section 2's own response is fitted below 210 MHz.
ac lin 40 1meg 210meg
let section_response = (v(xdut.mid2p) - v(xdut.mid2n))/(v(xdut.mid1p) - v(xdut.mid1n))
.include benches/include/section_fit.inc
set f2_value = $&section_f0_mhz
set q2_value = $&section_q
let section_gain_db = db(section_response[0])
set gain2_value = $&section_gain_db

* fit section 3
ac lin 40 1meg 320meg
let section_response = (v(voutp) - v(voutn))/(v(xdut.mid2p) - v(xdut.mid2n))
.include benches/include/section_fit.inc
set f3_value = $&section_f0_mhz
set q3_value = $&section_q
let section_gain_db = db(section_response[0])
set gain3_value = $&section_gain_db
set zero3_value = $&section_zero_mhz
