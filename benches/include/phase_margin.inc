* Phase margin from a loop gain
* Takes loop_gain from loop_gain.inc and leaves margin_deg at the last
* unity-gain crossing and margin_crossover_mhz, the crossing itself.
let margin_size = abs(loop_gain)
let margin_phase = 180/pi*cph(loop_gain)
meas ac margin_crossover when margin_size=1 fall=last
meas ac margin_phase_at find margin_phase at=margin_crossover
* Unwrap against the first point, not the crossing. The phase is continuous,
* so a loop past -180 degrees at its crossing keeps its negative margin.
let margin_turns = floor((margin_phase[0] + 180)/360)
let margin_deg = 180 + margin_phase_at - 360*margin_turns
let margin_crossover_mhz = margin_crossover/1e6
