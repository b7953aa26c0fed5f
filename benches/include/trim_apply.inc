* Apply trim code
* Drives the code pins with the number in trim_apply, at the level in trim_high.
let trim_level4 = $trim_high*(floor(trim_apply/16) - 2*floor(trim_apply/32))
let trim_level3 = $trim_high*(floor(trim_apply/8) - 2*floor(trim_apply/16))
let trim_level2 = $trim_high*(floor(trim_apply/4) - 2*floor(trim_apply/8))
let trim_level1 = $trim_high*(floor(trim_apply/2) - 2*floor(trim_apply/4))
let trim_level0 = $trim_high*(trim_apply - 2*floor(trim_apply/2))
alter vcode4 dc = $&trim_level4
alter vcode3 dc = $&trim_level3
alter vcode2 dc = $&trim_level2
alter vcode1 dc = $&trim_level1
alter vcode0 dc = $&trim_level0
