* Ring margin from a loop gain
* Takes loop_gain from loop_gain.inc and leaves ring_margin, the margin in dB
* of the largest loop gain met where the loop turns to positive feedback
* (phase 180 degrees). A loop that never turns leaves no margin, so the
* figure fails.
* forget an earlier figure
unlet ring_margin

* largest gain where the phase crosses 180 degrees
let ring_real = real(loop_gain)
let ring_imag = imag(loop_gain)
let ring_size = abs(loop_gain)
let ring_points = length(loop_gain)
let ring_worst = 0
let index = 0
while index < ring_points - 1
  if ring_real[index] < 0 and ring_imag[index]*ring_imag[index + 1] le 0
    if ring_size[index] > ring_worst
      let ring_worst = ring_size[index]
    end
    if ring_size[index + 1] > ring_worst
      let ring_worst = ring_size[index + 1]
    end
  end
  let index = index + 1
end
if ring_worst > 0
  let ring_margin = -20*log10(ring_worst)
end
