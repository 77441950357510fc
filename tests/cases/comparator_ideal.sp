comparator measurement on an edge-triggered comparator of known threshold and hysteresis
* at each rising clock edge the decision is the ramp's level less inn above threshold, moved by half the hysteresis
* away from the held decision; return_to_zero 1 pulls the output low while the clock is low
* dp and dn rise above the supply by dp_peak and dn_peak while the clock is high
* vout jumps by kick_rise at each rising clock edge, and by kick_fall plus kick_fall_held times the held
* decision at each falling edge, and returns to the ramp with the time constant kick_decay

.param ramp_center=0.9 ramp_span=3m ramp_step=0.2m period=1m
.param ramp_time={2*ramp_span/ramp_step*period}
.param start={5*period}
.csparam period={period}
.csparam ramp_time={ramp_time}
.csparam start={start}
.csparam ramp_center={ramp_center}
.csparam ramp_span={ramp_span}
.csparam ramp_step={ramp_step}
.param threshold=0 hysteresis=0 return_to_zero=0
.param dp_peak=0.3 dn_peak=0.1
.param kick_rise=0 kick_fall=0 kick_fall_held=0 kick_decay=50u

vsupply vdd 0 1.8
vmeter vdd vdd_comparator 0
rmeter_bleed vdd_comparator 0 1.8meg

vramp ramp 0 pwl(0 {ramp_center-ramp_span} {start} {ramp_center-ramp_span}
+ {start+ramp_time} {ramp_center+ramp_span} {start+2*ramp_time} {ramp_center-ramp_span})
rramp ramp level 10meg
clevel level 0 25p
bedges edges 0 v = v(clk)/1.8
cedges edges spikes 1n
redges spikes 0 {kick_decay/1n}
bkick kick 0 v = {kick_rise}*max(v(spikes), 0) - ({kick_fall} + {kick_fall_held}*v(held)/1.8)*min(v(spikes), 0)
bvout vout 0 v = v(level) + v(kick)
vcm inn 0 0.9
vclk clk 0 pulse(0 1.8 {period/2} 1u 1u {period/2-1u} {period})

bcompare compare 0 v = 1.8*u(v(level) - v(inn) - {threshold} + {hysteresis/2}*(2*v(held)/1.8 - 1))
abridgein [compare clk] [compare_digital clk_digital] bridgein
aflop compare_digital clk_digital NULL NULL held_digital NULL flop
abridgeout [held_digital] [held] bridgeout
bout out 0 v = v(held)*(1 - {return_to_zero} + {return_to_zero}*v(clk)/1.8)
xcomparator clk vdd_comparator drains
.subckt drains clk supply
bdp dp 0 v = v(supply) + {dp_peak}*v(clk)/1.8
bdn dn 0 v = v(supply) + {dn_peak}*v(clk)/1.8
.ends

.model bridgein adc_bridge(in_low=0.9 in_high=0.9)
.model flop d_dff(clk_delay=10n)
.model bridgeout dac_bridge(out_low=0 out_high=1.8 t_rise=1u t_fall=1u)

.include $ROOT/benches/comparator_measure.inc
.end
