* threshold ramps both ways, decisions read as the controller reads cmp
* the deck defines vout, inn, out, vdd_comparator, vmeter and xcomparator with its drain nodes dp
* and dn, and the parameters period, start, ramp_center, ramp_span, ramp_step and ramp_time
.control
set num_threads=1
save vout inn out vdd_comparator vmeter#branch xcomparator.dp xcomparator.dn
let first_edge = period/2
let stop = start + 2*ramp_time

* centre the ramp where vout equals inn, so that the buffer's offset and the comparator's
* threshold under mismatch stay inside the span. The move is a whole number of ramp steps,
* which keeps the levels at the strobes where they were.
op
let difference_start = v(vout) - v(inn)
if abs(difference_start + ramp_span) > 20m
  echo "error: vout and inn $&difference_start V apart at the start of the ramp"
  quit 1
end
let centre = ramp_center - ramp_step*floor((ramp_span + difference_start)/ramp_step + 0.5)
alterparam ramp_center = $&centre
reset
tran 1u $&stop

* static current in the hold phase and in reset, away from the edges
let t_hold = start + 0.7m
let t_reset = start + 1.2m
meas tran i_hold avg vmeter#branch from=$&t_hold to=$&t_hold+0.25m
meas tran i_reset avg vmeter#branch from=$&t_reset to=$&t_reset+0.25m
meas tran v_hold avg v(vdd_comparator) from=$&t_hold to=$&t_hold+0.25m
let idd_hold_pa = (i_hold - v_hold/1.8meg)*1e12
let idd_reset_pa = (i_reset - v_hold/1.8meg)*1e12
echo "idd_hold_pa = $&idd_hold_pa"
echo "idd_reset_pa = $&idd_reset_pa"

* highest excursion of the drain nodes above the supply, which forward biases the precharge drains
let dp_over = vecmax(v(xcomparator.dp) - v(vdd_comparator))
let dn_over = vecmax(v(xcomparator.dn) - v(vdd_comparator))
let dp_overshoot_mv = 1000*dp_over
if dn_over > dp_over
  let dp_overshoot_mv = 1000*dn_over
end
echo "dp_overshoot_mv = $&dp_overshoot_mv"

* each decision is read 5 us before its strobe ends, as the controller reads cmp, and the
* difference 5 us before the strobe rises. The latch can flip while it resets, so the first
* output edge after the ramp starts is not taken as the decision.
linearize v(out) v(vout) v(inn)
let difference = v(vout) - v(inn)
let step = time[1] - time[0]
let vhalf = 0.9
let strobes = floor((stop - first_edge)/period)
let found_up = 0
let found_down = 0
let reset_flips = 0
let previous_high = 0
let previous_difference = 0
let k = 1
while k < strobes
  let t_strobe = first_edge + k*period
  let index_difference = floor((t_strobe - 5u)/step + 0.5)
  let index_decision = floor((t_strobe + period/2 - 5u)/step + 0.5)
  let now_difference = difference[index_difference]
  let now_high = v(out)[index_decision] gt vhalf
  let held_high = v(out)[index_difference] gt vhalf
  if k > 1 & held_high ne previous_high
    let reset_flips = reset_flips + 1
  end
  if t_strobe > start & t_strobe < start + ramp_time & found_up = 0 & now_high = 1 & previous_high = 0
    let thr_up_mv = 500*(now_difference + previous_difference)
    let found_up = 1
  end
  if t_strobe > start + ramp_time & found_down = 0 & now_high = 0 & previous_high = 1
    let thr_down_mv = 500*(now_difference + previous_difference)
    let found_down = 1
  end
  let previous_high = now_high
  let previous_difference = now_difference
  let k = k + 1
end
echo "reset_flips = $&reset_flips"

* kick on vout at each strobe edge, from its level 5 us before the edge to its extreme within
* 0.4 ms after it, the largest in magnitude over the ramps with its sign, and what is left at 0.4 ms
let vout_line = v(vout)
let step_rise = 0
let step_fall = 0
let left_most = 0
let k = 1
while k < strobes
  let edge = 0
  while edge < 2
    let t_edge = first_edge + k*period + edge*period/2
    let index_before = floor((t_edge - 5u)/step + 0.5)
    let index_first = floor(t_edge/step + 0.5) + 1
    let index_last = floor((t_edge + 0.4m)/step + 0.5)
    let window = vout_line[$&index_first,$&index_last]
    let high = vecmax(window) - vout_line[index_before]
    let low = vecmin(window) - vout_line[index_before]
    let extreme = high
    if abs(low) > abs(high)
      let extreme = low
    end
    if edge = 0 & abs(extreme) > abs(step_rise)
      let step_rise = extreme
    end
    if edge = 1 & abs(extreme) > abs(step_fall)
      let step_fall = extreme
    end
    let left = abs(vout_line[index_last] - vout_line[index_before])
    if left > left_most
      let left_most = left
    end
    let edge = edge + 1
  end
  let k = k + 1
end
let vout_step_rise_mv = 1000*step_rise
let vout_step_fall_mv = 1000*step_fall
let vout_left_mv = 1000*left_most
echo "vout_step_rise_mv = $&vout_step_rise_mv"
echo "vout_step_fall_mv = $&vout_step_fall_mv"
echo "vout_left_mv = $&vout_left_mv"

if found_up = 1
  echo "thr_up_mv = $&thr_up_mv"
else
  echo "error: no upward flip while the input rises"
end
if found_down = 1
  echo "thr_down_mv = $&thr_down_mv"
else
  echo "error: no downward flip while the input falls"
end
if found_up = 1 & found_down = 1
  let thr_mv = (thr_up_mv + thr_down_mv)/2
  let thr_magnitude_mv = abs(thr_mv)
  let thr_up_magnitude_mv = abs(thr_up_mv)
  let thr_down_magnitude_mv = abs(thr_down_mv)
  let thr_split_mv = thr_up_mv - thr_down_mv
  let thr_split_magnitude_mv = abs(thr_split_mv)
  echo "thr_mv = $&thr_mv"
  echo "thr_magnitude_mv = $&thr_magnitude_mv"
  echo "thr_up_magnitude_mv = $&thr_up_magnitude_mv"
  echo "thr_down_magnitude_mv = $&thr_down_magnitude_mv"
  echo "thr_split_mv = $&thr_split_mv"
  echo "thr_split_magnitude_mv = $&thr_split_magnitude_mv"
end
.endc
