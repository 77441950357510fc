residual monitor: DC gain over the input range, code at mid-scale
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/residual_monitor.sp

* supply and references
vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.9
rcmsource cmsource vcm 10k
ireference vdd iref 10n
rreference vdd iref 10g

* input through the electrode's series resistance
* a staircase over vcm +/- 200 mV in 50 mV steps, each held 4 s
* the .dc sweep cannot carry newton along the closed filter at every corner, so each level
* settles in a transient instead
* the first 2 s stay at vcm, the length of the power-up start, which may run on the source's own time
vinput source 0 pwl(0 0.9 2 0.9 2.5 0.7 6.5 0.7 6.51 0.75 10.5 0.75 10.51 0.80 14.5 0.80 14.51 0.85 18.5 0.85
+ 18.51 0.90 22.5 0.90 22.51 0.95 26.5 0.95 26.51 1.00 30.5 1.00 30.51 1.05 34.5 1.05 34.51 1.10 38.5 1.10)
rseries source ve 5k

* static controls through the drive resistance of a logic cell
vhigh high 0 {vdd}
vlow low 0 0
rcode6 high code6 1k
rcode5 low code5 1k
rcode4 low code4 1k
rcode3 low code3 1k
rcode2 low code2 1k
rcode1 low code1 1k
rcode0 low code0 1k
rinit low init 1k
rcal low cal 1k
rcmpclk low cmp_clk 1k
ccmp cmp 0 5f

xmonitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd 0 residual_monitor
cnext vout 0 5p

.include $ROOT/benches/monitor_start.inc

.control
set num_threads=1
save v(ve) v(vout) v(xmonitor.y)
tran 10m 38.5 0 20m

* each level at its end and 1 s earlier, and its branch
let level_end = vector(9) * 4 + 6.5
let input = vector(9)
let output = vector(9)
let input_early = vector(9)
let output_early = vector(9)
let index = 0
while index < 9
  let stop = level_end[index]
  let start = stop - 0.2
  let early_stop = stop - 1
  let early_start = early_stop - 0.2
  let ve_level = -1
  let vout_level = -1
  let ve_early = -1
  let vout_early = -1
  let y_level = -1
  meas tran ve_level avg v(ve) from=$&start to=$&stop
  meas tran vout_level avg v(vout) from=$&start to=$&stop
  meas tran ve_early avg v(ve) from=$&early_start to=$&early_stop
  meas tran vout_early avg v(vout) from=$&early_start to=$&early_stop
  meas tran y_level find v(xmonitor.y) at=$&stop
  if ve_level < 0 or vout_level < 0 or ve_early < 0 or vout_early < 0 or y_level < 0
    echo "error: a measure found no value at the level ending at $&stop s"
    quit 1
  end
  if abs(y_level - ve_level) > 0.25
    echo "error: lost the working branch at ve = $&ve_level V, y sits at $&y_level V"
    quit 1
  end
  let input[index] = ve_level
  let output[index] = vout_level
  let input_early[index] = ve_early
  let output_early[index] = vout_early
  let index = index + 1
end

* slope over each 50 mV segment, at the levels' ends and 1 s earlier
let worst_low = 1e9
let worst_high = -1e9
let settling = 0
let index = 0
while index < 8
  let slope = (output[index+1] - output[index]) / (input[index+1] - input[index])
  let slope_early = (output_early[index+1] - output_early[index]) / (input_early[index+1] - input_early[index])
  if slope <= 0 or slope_early <= 0
    echo "error: segment from ve = $&input[index] V has slope $&slope"
    quit 1
  end
  let slope_db = 20 * log10(slope)
  let change = abs(slope_db - 20 * log10(slope_early))
  if change > settling
    let settling = change
  end
  if slope_db < worst_low
    let worst_low = slope_db
  end
  if slope_db > worst_high
    let worst_high = slope_db
  end
  let index = index + 1
end

* a segment whose slope still moves by 0.02 dB in the last second has not settled
if settling > 0.02
  echo "error: a segment's slope moved $&settling dB in the last second of its level"
  quit 1
end
echo "gain_min_db = $&worst_low"
echo "gain_max_db = $&worst_high"
echo "settling_db = $&settling"
.endc
.end
