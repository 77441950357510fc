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
xsignal vout inp 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xsignal_cap1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignal_cap2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignal_cap3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwire_vout vout 0 30f
cwire_inp inp 0 20f

* common mode with its source impedance, and the inn branch equal to the inp branch
vcm cm_source 0 0.9
rcm cm_source vcm 10k
xbranch vcm inn 0 sky130_fd_pr__res_high_po w=0.35 l=1000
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
* other state with steady inputs. At 1e-5 no period changed over 51 runs, and 5e-6 moves the
* thresholds by under 0.003 mV.
.option reltol=1e-5

.include $ROOT/benches/comparator_measure.inc
.end
