residual monitor: ve to vout response, code at mid-scale
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/residual_monitor.sp

* supply and references
vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.9
rcmsource cmsource vcm 10k
ireference vdd iref 10n
rreference vdd iref 10g

* input through the electrode's series resistance
vinput source 0 dc 0.9 ac 1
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

* refuse a start that left the filter off its working branch
* the saturated solution puts y near 0 V, while the untrimmed offset (about 9 mV sigma at the output) stays within 50 mV
op
let settled = abs(v(xmonitor.y) - 0.9)
if settled > 0.05
  echo "error: operating point not found, y sits at $&v(xmonitor.y) V"
  quit 1
end

* the ac run makes its own start, so it must pass dc too (the dc bench judges the gain itself)
ac dec 40 1m 1k
let gain = vdb(vout) - vdb(ve)
wrdata ac.txt gain
meas ac gain_dc find gain at=1m
if abs(gain_dc) > 3
  echo "error: ac gain at 1 mHz is $&gain_dc dB, the ac run's operating point is off the working branch"
  quit 1
end
let corner_level = gain_dc - 3
meas ac f3db when gain=corner_level fall=1
meas ac gain_50 find gain at=50
let atten = gain_dc - gain_50
echo "f3db_hz = $&f3db"
echo "atten50_db = $&atten"
echo "gain_dc_db = $&gain_dc"
.endc
.end
