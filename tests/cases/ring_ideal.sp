* Ring margin of ideal folded sections
* Each half is the small-signal folded cell on ideal transconductors with
* gm1 = 1 mS and C1 = 1 pF, so m = gm2/gm1 and n = C2/C1. The margin must read
* 0 dB on the bound m = n = 2, and 5.37 dB at m = 2, n = 1.16. The smaller of
* the two is kept in either order.
.subckt ideal_half in x cross y gm2=2m c2=2p
gfollower in x in x 1m
cx x 0 1p
gcross y x y cross {gm2}
cy y 0 {c2}
cgate cross 0 1f
.ends ideal_half
vinput input 0 0
rinput input 0 1
* bound m = n = 2
xbound_a input a_x_bound receiver_bound y_bound_a ideal_half gm2=2m c2=2p
xbound_b input b_x_bound a_x_bound y_bound_b ideal_half gm2=2m c2=2p
vloop_bound receiver_bound b_x_bound dc 0 ac 0
iloop_bound 0 receiver_bound dc 0 ac 0
* section 2 plan m = 2, n = 1.16
xplan_a input a_x_plan receiver_plan y_plan_a ideal_half gm2=2m c2=1.16p
xplan_b input b_x_plan a_x_plan y_plan_b ideal_half gm2=2m c2=1.16p
vloop_plan receiver_plan b_x_plan dc 0 ac 0
iloop_plan 0 receiver_plan dc 0 ac 0
.control
set num_threads=1

* check each ring against its known margin
foreach case bound:0 plan:5.37
  set loop_name = `echo $case | cut -d: -f1`
  set expected = `echo $case | cut -d: -f2`
  set loop_vsource = vloop_$loop_name
  set loop_isource = iloop_$loop_name
  set loop_driver = b_x_$loop_name
  set loop_receiver = receiver_$loop_name
  .include benches/include/loop_gain.inc
  .include benches/include/ring_margin.inc
  set margin_$loop_name = $&ring_margin
  if abs(ring_margin - $expected) < 0.1
    echo "pass: $loop_name ring margin $&ring_margin dB"
  else
    echo "fail: $loop_name ring margin $&ring_margin dB, expected $expected"
  end
end

* keep the smaller margin in both orders
let smaller_first = $margin_plan
let smaller_second = $margin_bound
.include benches/include/keep_smaller.inc
let smaller_forward = smaller
let smaller_first = $margin_bound
let smaller_second = $margin_plan
.include benches/include/keep_smaller.inc
if smaller_forward = $margin_bound and smaller = $margin_bound
  echo "pass: the smaller margin is kept in both orders"
else
  echo "fail: kept $&smaller_forward and $&smaller dB, expected $margin_bound"
end
.endc
.end
