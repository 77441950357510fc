residual monitor: start of the closed filter from x = y = 0 V with init low
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/residual_monitor.sp

* supply and references up in 1 ms from 0 V
* an operating point from the held state fails at ss_cold behind the comparator's 1 MOhm branches, and
* the transient fallback's start then crawls, so every node starts at 0 V as in the cal bench
vsupply vdd 0 pwl(0 0 1m {vdd})
vcmsource cmsource 0 pwl(0 0 1m 0.9)
rcmsource cmsource vcm 10k
ireference vdd iref pwl(0 0 1m 10n)
rreference vdd iref 10g

* input through the electrode's series resistance
vinput source 0 pwl(0 0 1m 0.9)
rseries source ve 5k

* static controls through the drive resistance of a logic cell
vhigh high 0 pwl(0 0 1m {vdd})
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

* x and y start at 0 V with init low
.ic v(xmonitor.x)=0 v(xmonitor.y)=0

.control
set num_threads=1
save v(xmonitor.x) v(xmonitor.y)
tran 10m 8 0 10m uic
let first = v(xmonitor.y)[0]
if first > 0.05
  echo "error: y starts at $&first V, not held near 0 V"
  quit 1
end

* distance from the working point, taken as y after 8 s, with the drift over the last 2 s
meas tran y_final find v(xmonitor.y) at=8
meas tran y_6s find v(xmonitor.y) at=6
meas tran y_1s find v(xmonitor.y) at=1
meas tran y_2s find v(xmonitor.y) at=2
meas tran y_4s find v(xmonitor.y) at=4
* a run that stayed on the saturated solution would read no distance at all, so it is refused
if abs(y_final - 0.9) > 0.1
  echo "error: y ends at $&y_final V, off its working point near vcm"
  quit 1
end
let error_1s = 1e3 * abs(y_1s - y_final)
let error_2s = 1e3 * abs(y_2s - y_final)
let error_4s = 1e3 * abs(y_4s - y_final)
let drift = 1e3 * abs(y_final - y_6s)
let offset = 1e3 * (y_final - 0.9)
echo "y_start_v = $&first"
echo "y_error_1s_mv = $&error_1s"
echo "y_error_2s_mv = $&error_2s"
echo "y_error_4s_mv = $&error_4s"
echo "y_drift_6s_8s_mv = $&drift"
echo "y_final_offset_mv = $&offset"
.endc
.end
