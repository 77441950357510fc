residual monitor: input-referred noise from 0.05 to 5 Hz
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

* the noise run makes its own start: its output over input noise is the gain, which must pass 0.05 Hz
noise v(vout) vinput dec 40 0.05 5
setplot noise1
let gain_low = 20 * log10(onoise_spectrum[0] / inoise_spectrum[0])
if abs(gain_low) > 3
  echo "error: noise run gain at 0.05 Hz is $&gain_low dB, its operating point is off the working branch"
  quit 1
end
setplot noise2
let total = 1e3 * inoise_total
echo "vn_mvrms = $&total"
.endc
.end
