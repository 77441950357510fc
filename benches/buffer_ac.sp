buffer loop gain into 5 pF, step response and input range

vsupply vdd 0 {vdd}
vmeter vdd vdd_buffer 0

* bias current with its source impedance
iib vdd ib 10n
rib vdd ib 1g

* biquad output node y
vy y_source 0 0.9
ry y_source y 4.5g
cy y 0 25p

* loop broken at the output: the inductor closes it for dc, the capacitor injects ac
xamplifier y inn out ib vdd_buffer 0 buffer_amplifier
lloop out inn 1e12
cinject inn inject 1
vinject inject 0 dc 0 ac 1

* next stage off chip, the specified 5 pF at every corner
cnext out 0 5p

* comparator input branch on the output, as in the analog top, comparator idle
vcm cm_source 0 0.9
rcm cm_source vcm 10k
xsignalresistor out inp 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xsignalcapacitor1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignalcapacitor2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignalcapacitor3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferenceresistor vcm inn_reference 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xreferencecapacitor1 inn_reference 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferencecapacitor2 inn_reference 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferencecapacitor3 inn_reference 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rclock clock 0 1k
xcomparator inp inn_reference clock cmp vdd 0 comparator

* closed loop for the step and the input range
iib2 vdd ib2 10n
rib2 vdd ib2 1g
vstep step_source 0 dc 0.9 pwl(0 0.9 100u 0.9 101u 0.91)
rstep step_source step 100k
xbuffer step vout ib2 vdd 0 buffer
cstepnext vout 0 5p
xstepresistor vout stepinp 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xstepcapacitor1 stepinp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xstepcapacitor2 stepinp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xstepcapacitor3 stepinp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.option itl1=2000 itl2=500
.nodeset v(out)=0.9 v(inn)=0.9 v(vout)=0.9 v(inp)=0.9 v(stepinp)=0.9

.control
set num_threads=1
save vdd_buffer out inn y step vout vmeter#branch

* a failed operating point falls back to a transient one, so check that it settled
op
let idd_na = vmeter#branch*1e9
let op_error = abs(v(out) - v(y)) + abs(v(vout) - v(step))
if op_error > 10m
  echo "error: operating point off by $&op_error V"
  quit 1
end
echo "idd_na = $&idd_na"

ac dec 50 0.01 10meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
let ugf_hz = -1
meas ac ugf_hz when loop_db=0 fall=1
if ugf_hz > 0
  meas ac phase_at_ugf find loop_phase at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm_deg"
else
  echo "error: loop gain never crosses 0 dB"
end

tran 100n 600u 0 1u
let step_out = v(vout)
meas tran v_before find step_out at=99u
meas tran v_final find step_out at=590u
meas tran v_peak max step_out from=100u to=590u
let overshoot_pct = 100*(v_peak - v_final)/(v_final - v_before)
let band = v_before + 0.99*(v_final - v_before)
let t_settle = -1
meas tran t_settle when step_out=band rise=1
if t_settle > 100u
  let settle_us = (t_settle - 100u)*1e6
  echo "overshoot_pct = $&overshoot_pct"
  echo "settle_us = $&settle_us"
else
  echo "error: step never reaches 99 %"
end

dc vstep 0.6 1.2 0.01
let error_mv = 1000*(v(vout) - v(step))
meas dc offset_mv find error_mv at=0.9
meas dc error_low_mv find error_mv at=0.65
meas dc error_high_mv find error_mv at=1.15
echo "offset_mv = $&offset_mv"
echo "error_low_mv = $&error_low_mv"
echo "error_high_mv = $&error_high_mv"
.endc
.end
