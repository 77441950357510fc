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
* swept over vcm +/- 200 mV in 50 mV steps from one step below
* the first point is the end of a power-up transient, not yet dc, so it only starts the continuation
vinput source 0 dc 0.65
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

* a staircase in a transient left the ends of the range creeping by 0.5 mV a second after 4 s,
* a slow mode of the integrators, so the gain is taken from dc solutions instead; 1 pohm on
* every node keeps newton off the singular matrix that stopped the sweep where a follower is off
.options rshunt=1e15
* klu takes about a fifth off each run; it stays out of the shared options because it breaks .noise
.options klu
.include $ROOT/benches/monitor_start.inc

.control
set num_threads=1
save v(ve) v(vout) v(xmonitor.y)
dc vinput 0.65 1.1 0.05
let points = length(v(ve))
if points ne 10
  echo "error: the sweep holds $&points points, not 10"
  quit 1
end
let input = v(ve)[1,9]
let output = v(vout)[1,9]
let middle = v(xmonitor.y)[1,9]
print v(ve) v(vout) v(xmonitor.y)
wrdata dc.txt v(vout) v(xmonitor.y)

* a point whose y left ve is on the wrong branch
let index = 0
while index < 9
  if abs(middle[index] - input[index]) > 0.25
    echo "error: lost the working branch at ve = $&input[index] V, y sits at $&middle[index] V"
    quit 1
  end
  let index = index + 1
end

* slope over each 50 mV segment
let worst_low = 1e9
let worst_high = -1e9
let index = 0
while index < 8
  let slope = (output[index+1] - output[index]) / (input[index+1] - input[index])
  if slope <= 0
    echo "error: segment from ve = $&input[index] V has slope $&slope"
    quit 1
  end
  let slope_db = 20 * log10(slope)
  if slope_db < worst_low
    let worst_low = slope_db
  end
  if slope_db > worst_high
    let worst_high = slope_db
  end
  let index = index + 1
end
echo "gain_min_db = $&worst_low"
echo "gain_max_db = $&worst_high"
.endc
.end
