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
vinput source 0 0.9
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

* refuse a fallback operating point that left the filter off its common mode
op
let settled = abs(v(xmonitor.y) - 0.9)
if settled > 0.1
  echo "error: operating point not found, y sits at $&v(xmonitor.y) V"
  quit 1
end

* sweep outward from vcm in both directions, so each step starts from the last solution
* results are carried in variables, because every sweep opens a plot of its own
set worst_low = 1e9
set worst_high = -1e9
set segments = 0
foreach direction 0.05 -0.05
  let stop = 0.9 + 4 * $direction
  dc vinput 0.9 $&stop $direction
  let input = v(ve)
  let output = v(vout)
  let index = 0
  while index < length(input) - 1
    let slope = (output[index+1] - output[index]) / (input[index+1] - input[index])
    let slope_db = -200
    if slope > 0
      let slope_db = 20 * log10(slope)
    end
    if slope_db < $worst_low
      set worst_low = "$&slope_db"
    end
    if slope_db > $worst_high
      set worst_high = "$&slope_db"
    end
    let count = $segments + 1
    set segments = "$&count"
    let index = index + 1
  end
end
if $segments ne 8
  echo "error: expected 8 segments"
  quit 1
end
echo "gain_min_db = $worst_low"
echo "gain_max_db = $worst_high"
.endc
.end
