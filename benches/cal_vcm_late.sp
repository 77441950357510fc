residual monitor: power-on calibration with vcm settling after the supply
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/residual_monitor.sp

* supply up in 1 ms, the reference from iref_start
.param iref_start=0
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1
vrefsupply refsupply 0 pwl(0 0 1m {vdd})
ireference refsupply iref pwl(0 0 {iref_start + 1u} 0 {iref_start + 1m} 10n)
rreference refsupply iref 10g

* vcm from a reference that comes up late, through an rc of 100 ms
.param vcm_start=0.3
vcmsource cmsource 0 pwl(0 0 {vcm_start} 0 {vcm_start + 1m} 0.9)
rcmsource cmsource vcm 10k
ccmfilter vcm 0 10u

* electrode at rest, its return on vcm
rseries ve electrode 5k
cdouble electrode vcm 100n
rfaradaic electrode vcm 1meg
rstimulator ve vcm 100meg

* clock and reset with real edges
* rst_n rises 0.22 s after vcm is within 1 mV of its final value, 0.8 s before a clock edge
.param reset_at=1.2
vclock clocksource 0 pulse(0 {vdd} 2m 1u 1u 0.5 1)
rclock clocksource clock 1k
cclock clock 0 10f
vreset resetsource 0 pwl(0 0 {reset_at} 0 {reset_at + 1u} {vdd})
rreset resetsource reset 1k
creset reset 0 10f

* controller
abridgein [clock reset cmpin] [clock_d reset_d cmp_d] bridgein
.model bridgein adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl [clock_d reset_d cmp_d] [init_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
abridgeout [init_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d] [init_b cal_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b cmp_clk_b done] bridgeout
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

* step limit as in the cal bench
.param tmax=5m
.csparam tmax={tmax}
.options klu

* monitor and its next stage
xmonitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd 0 residual_monitor
cnext vout 0 5p

.control
set num_threads=1
save v(vout) v(ve) v(reset) v(done) v(cmp_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(vcm) v(init) v(xmonitor.vcasn) v(xmonitor.vcasn1) v(xmonitor.vcasp) v(xmonitor.ib_gm1) v(xmonitor.ib_gm2)
save v(xmonitor.ib_gm3) v(xmonitor.ib_gm3b) v(xmonitor.ib_gm4) v(xmonitor.ib_gm4b) v(xmonitor.ib_dac) v(xmonitor.ib_buf)
tran 1m 31 0 $&tmax uic
rusage time totiter accept rejected
wrdata cal.txt v(vout) v(ve) v(reset) v(done) v(cmp_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vcm) v(init) v(xmonitor.vcasn) v(xmonitor.vcasn1) v(xmonitor.vcasp) v(xmonitor.ib_gm1) v(xmonitor.ib_gm2) v(xmonitor.ib_gm3) v(xmonitor.ib_gm3b) v(xmonitor.ib_gm4) v(xmonitor.ib_gm4b) v(xmonitor.ib_dac) v(xmonitor.ib_buf)
.endc
.end
