comparator threshold with the buffer on vout and the matched branch on inn

.param ramp_center=0.9 ramp_span=3m ramp_step=0.2m period=1m
.param ramp_time={2*ramp_span/ramp_step*period}
.param start={5*period}
.csparam period={period}
.csparam ramp_time={ramp_time}
.csparam start={start}
.csparam ramp_center={ramp_center}
.csparam ramp_span={ramp_span}
.csparam ramp_step={ramp_step}

vsupply vdd 0 {vdd}
vmeter vdd vdd_comparator 0

* every source carries a steady current so that its branch converges at the tight abstol
rmeter_bleed vdd_comparator 0 1.8meg
rcm_bleed cm_source 0 1meg
rclk_bleed clock_source cm_source 3meg

* buffer bias
iib vdd ib 10n
rib vdd ib 1g

* biquad output node y, a triangle through the node's own capacitance
vramp ramp 0 pwl(0 {ramp_center-ramp_span} {start} {ramp_center-ramp_span}
+ {start+ramp_time} {ramp_center+ramp_span} {start+2*ramp_time} {ramp_center-ramp_span})
rramp ramp y 10meg
cy y 0 25p

* next stage on vout, and the inp branch as in the analog top
xbuffer y vout ib vdd 0 buffer
cnext vout 0 5p
xsignal vout inp 0 sky130_fd_pr__res_high_po w=0.35 l=100
xsignal_cap1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignal_cap2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignal_cap3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwire_vout vout 0 30f
cwire_inp inp 0 20f

* common mode with its source impedance, and the inn branch equal to the inp branch
vcm cm_source 0 0.9
rcm cm_source vcm 10k
xbranch vcm inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xbranch_cap1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbranch_cap2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbranch_cap3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwire_inn inn 0 20f

* strobe with 1 us edges, high for half a period
vclk clock_source 0 pulse(0 {vdd} {period/2} 1u 1u {period/2-1u} {period})
rclk clock_source clk 10k

xcomparator inp inn clk out vdd_comparator 0 comparator

.option itl1=2000 itl2=500 itl4=200
* at the shared reltol of 1e-4 single steps of 5 to 8 ns at a clock edge let a held latch land in its
* other state with steady inputs; at 1e-5 no period changed over 27 runs and the thresholds agree to five digits
.option reltol=1e-5

.control
set num_threads=1
save vout inn out vdd_comparator vmeter#branch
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
  echo "thr_mv = $&thr_mv"
  echo "thr_magnitude_mv = $&thr_magnitude_mv"
end
.endc
.end
