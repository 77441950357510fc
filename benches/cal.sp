residual monitor: power-on calibration, whole circuit
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/residual_monitor.sp

* supply and references
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1
vcmsource cmsource 0 pwl(0 0 1m 0.9)
rcmsource cmsource vcm 10k
vrefsupply refsupply 0 pwl(0 0 1m {vdd})
ireference refsupply iref pwl(0 0 1m 10n)
rreference refsupply iref 10g

* electrode at rest, return at vcm potential
vreturn return 0 pwl(0 0 1m 0.9)
rseries ve electrode 5k
cdouble electrode return 100n
rfaradaic electrode return 1meg
rstimulator ve return 100meg

* clock and reset with real edges
vclock clocksource 0 pulse(0 {vdd} 2m 1u 1u 0.5 1)
rclock clocksource clock 1k
cclock clock 0 10f
vreset resetsource 0 pwl(0 0 1.2 0 1.200001 {vdd})
rreset resetsource reset 1k
creset reset 0 10f

* controller
abridgein [clock reset cmpin] [clock_d reset_d cmp_d] bridgein
.model bridgein adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl [clock_d reset_d cmp_d] [init_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
abridgeout [init_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d] [init_b cal_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b cmp_clk_b done] bridgeout
* 10 us edges: with 1 us edges the solver stopped at a strobe, time step too small
.model bridgeout dac_bridge out_low=0 out_high={vdd} t_rise=10u t_fall=10u
rinit init_b init 1k
rcal cal_b cal 1k
rcode6 code6_b code6 1k
rcode5 code5_b code5 1k
rcode4 code4_b code4 1k
rcode3 code3_b code3 1k
rcode2 code2_b code2 1k
rcode1 code1_b code1 1k
rcode0 code0_b code0 1k
rcmpclk cmp_clk_b cmp_clk 1k
rcmp cmp cmpin 1k
ccmp cmpin 0 5f

* step limit
* strobes and code changes start on clock and bridge edges, which are breakpoints, so no strobe needs its own window
* ngspice merges breakpoints closer than 5e-5 tmax and stops below a step of 1e-11 tmax, so the merge distance
* must stay under the 1 us source edges (250 ns and 50 fs at 5 ms)
.param tmax=5m
.csparam tmax={tmax}

* klu takes about a sixth off the cost of a time point; it stays out of the shared options because it breaks .noise
.options klu

* monitor and its next stage
xmonitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd 0 residual_monitor
cnext vout 0 5p

.control
set num_threads=1
save v(vout) v(ve) v(reset) v(done) v(cmp_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* start from the discharged circuit, the exact state at t = 0 where every source is zero
* the operating point there was singular at the trim dac load and was reached only through gmin stepping,
* whose iterates also pass through the kit's res_xhigh_po expressions
tran 1m 31 0 $&tmax uic
rusage time totiter accept rejected
wrdata cal.txt v(vout) v(ve) v(reset) v(done) v(cmp_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
