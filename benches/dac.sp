trim dac: transfer, linearity, currents and a major-carry step

* supplies
vsupply vdd 0 {vdd}
vdac vdd_dac 0 {vdd}

* bias output stand-in
* the norton value is set so that 8 nA reaches the pin, which sits near 0.33 V
iib vdd ib_dac {8n - (vdd - 0.33)/1g}
rib vdd ib_dac 1g

* common mode
vcmsource vcm_source 0 0.9
rcm vcm_source vcm 10k

* code word
* the sweep source carries the code as a voltage for the dc sweep
* the step sources add the 63 to 64 carry in the transient with 1 us edges
* each bit reaches the cell through 100k and 10p
vsweep sweep 0 dc 0
bcode0 code0_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 1) - 2 * floor(floor(v(sweep) + 0.5) / 2))
bcode1 code1_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 2) - 2 * floor(floor(v(sweep) + 0.5) / 4))
bcode2 code2_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 4) - 2 * floor(floor(v(sweep) + 0.5) / 8))
bcode3 code3_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 8) - 2 * floor(floor(v(sweep) + 0.5) / 16))
bcode4 code4_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 16) - 2 * floor(floor(v(sweep) + 0.5) / 32))
bcode5 code5_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 32) - 2 * floor(floor(v(sweep) + 0.5) / 64))
bcode6 code6_word 0 v = {vdd} * (floor(floor(v(sweep) + 0.5) / 64) - 2 * floor(floor(v(sweep) + 0.5) / 128))
vstep0 code0_source code0_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep1 code1_source code1_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep2 code2_source code2_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep3 code3_source code3_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep4 code4_source code4_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep5 code5_source code5_word dc 0 pulse(0 {-vdd} 1m 1u 1u 1 2)
vstep6 code6_source code6_word dc 0 pulse(0 {vdd} 1m 1u 1u 1 2)
rcode0 code0_source code0 100k
rcode1 code1_source code1 100k
rcode2 code2_source code2 100k
rcode3 code3_source code3 100k
rcode4 code4_source code4 100k
rcode5 code5_source code5 100k
rcode6 code6_source code6 100k
ccode0 code0 0 10p
ccode1 code1 0 10p
ccode2 code2 0 10p
ccode3 code3 0 10p
ccode4 code4 0 10p
ccode5 code5 0 10p
ccode6 code6 0 10p
vcal cal_source 0 dc {vdd}
rcal cal_source cal 100k
ccal cal 0 10p

* follower gate load
cvt vt 0 50f

xdac code0 code1 code2 code3 code4 code5 code6 cal vt vcm ib_dac vdd_dac 0 trim_dac

* the same dac fed by the circuit's own bias from the 10 nA reference
* its other outputs sink into a separate 0.9 V source
* the bias needs source stepping at every point, so it is held unpowered until the last two operating points
vcircuit vdd_circuit 0 {vdd}
vrefsupply refsupply 0 {vdd}
ireference refsupply iref 10n
rreference refsupply iref 10g
vbiasload biasload 0 0.9
vcmcircuit cm_circuit_source 0 0.9
rcmcircuit cm_circuit_source vcm_circuit 10k
xbias iref vcm_circuit vcasn vcasn1 vcasp biasload biasload biasload biasload biasload biasload ib_bias biasload vdd_circuit 0 bias
vibdac ib_bias ib_circuit 0
cvtcircuit vt_circuit 0 50f
xdaccircuit code0 code1 code2 code3 code4 code5 code6 cal vt_circuit vcm_circuit ib_circuit vdd_circuit 0 trim_dac

.control
set num_threads=1
alter vcircuit dc = 0
alter vrefsupply dc = 0
alter ireference dc = 0
save vt vcm vt_circuit vcm_circuit vibdac#branch cal_source ib_dac vdac#branch vcmsource#branch vsupply#branch @r.xdac.xload0.rend1[i]

* code sweep with cal high
dc vsweep 0 127 1
let output = v(vt) - v(vcm)
let supply = -i(vdac)
let common = -i(vcmsource)
let ib = -i(vsupply)

* linearity, endpoint fit
let lsb = (output[127] - output[0]) / 127
let step = output[1,127] - output[0,126]
let dnl = step / lsb - 1
let inl = (output - output[0]) / lsb - vector(128)
let dnl_index = 0
let inl_index = 0
let code = 0
while code < 127
  if abs(dnl[code]) > abs(dnl[dnl_index])
    let dnl_index = code
  end
  let code = code + 1
end
let code = 0
while code < 128
  if abs(inl[code]) > abs(inl[inl_index])
    let inl_index = code
  end
  let code = code + 1
end

let lsb_mv = 1e3 * lsb
let vt0_mv = 1e3 * output[0]
let vt64_mv = 1e3 * output[64]
let vt127_mv = 1e3 * output[127]
let dnl_lsb = dnl[dnl_index]
let dnl_code = dnl_index + 1
let inl_lsb = inl[inl_index]
let inl_code = inl_index
let ivcm0_na = 1e9 * common[0]
let ivcm64_na = 1e9 * common[64]
let ivcm127_na = 1e9 * common[127]
let ivcm_spread_pct = 100 * (maximum(common) - minimum(common)) / mean(common)
let idd_na = 1e9 * mean(supply)
let idd_spread_pct = 100 * (maximum(supply) - minimum(supply)) / mean(supply)
let ib_na = 1e9 * ib[64]
let r_mohm = 1e-6 * output[127] / @r.xdac.xload0.rend1[i][127]
echo "lsb_mv = $&lsb_mv"
echo "vt0_mv = $&vt0_mv"
echo "vt64_mv = $&vt64_mv"
echo "vt127_mv = $&vt127_mv"
echo "dnl_lsb = $&dnl_lsb"
let dnl_magnitude_lsb = abs(dnl_lsb)
echo "dnl_magnitude_lsb = $&dnl_magnitude_lsb"
echo "dnl_code = $&dnl_code"
echo "inl_lsb = $&inl_lsb"
echo "inl_code = $&inl_code"
echo "ivcm0_na = $&ivcm0_na"
echo "ivcm64_na = $&ivcm64_na"
echo "ivcm127_na = $&ivcm127_na"
echo "ivcm_spread_pct = $&ivcm_spread_pct"
echo "idd_na = $&idd_na"
echo "idd_spread_pct = $&idd_spread_pct"
echo "ib_na = $&ib_na"
echo "r_mohm = $&r_mohm"
set sweep_plot = $curplot

* cal low at code 64
alter vsweep dc = 64
alter vcal dc = 0
op
let cal_low = v(vt) - v(vcm)
set low_plot = $curplot
setplot $sweep_plot
let cal_shift_mv = 1e3 * ({$low_plot}.cal_low - output[64])
echo "cal_shift_mv = $&cal_shift_mv"

* major carry, 63 to 64 at 1 ms
let high = v(cal_source)[0]
alter vcal dc = $&high
set supplyhigh = "$&high"
alter vsweep dc = 63
tran 1u 6m 0 20u
let final = {$sweep_plot}.output[64]
let start = {$sweep_plot}.output[63]
let output = v(vt) - v(vcm)
let error = abs(output - final)
let settle = 0
let glitch = 0
let before = 0
let before_count = 0
let after = 0
let after_count = 0
let point = 0
while point < length(time)
  if time[point] > 0.5m
    if time[point] < 0.99m
      let before = before + output[point]
      let before_count = before_count + 1
    end
  end
  if time[point] > 1m
    if error[point] > 1e-4
      let settle = time[point] - 1m
    end
    if error[point] > glitch
      let glitch = error[point]
    end
  end
  if time[point] > 5m
    let after = after + output[point]
    let after_count = after_count + 1
  end
  let point = point + 1
end
let before = before / before_count
let after = after / after_count
let step_start_error_mv = 1e3 * (before - start)
let step_end_error_mv = 1e3 * (after - final)
let step_settle_us = 1e6 * settle
let step_glitch_mv = 1e3 * glitch
echo "step_start_error_mv = $&step_start_error_mv"
echo "step_end_error_mv = $&step_end_error_mv"
echo "step_settle_us = $&step_settle_us"
echo "step_glitch_mv = $&step_glitch_mv"

* circuit bias at codes 0 and 127, cal high
alter vcircuit dc = $supplyhigh
alter vrefsupply dc = $supplyhigh
alter ireference dc = 10n
alter vsweep dc = 0
op
let circuit0 = v(vt_circuit) - v(vcm_circuit)
let ib_circuit_na = 1e9 * i(vibdac)
echo "ib_circuit_na = $&ib_circuit_na"
set circuitzero = "$&circuit0"
alter vsweep dc = 127
op
let lsb_circuit_mv = 1e3 * (v(vt_circuit) - v(vcm_circuit) - $circuitzero) / 127
echo "lsb_circuit_mv = $&lsb_circuit_mv"
.endc
.end
