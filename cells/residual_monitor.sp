.subckt residual_monitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd vss

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd vss bias

xcore ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b vdd vss biquad

xdac code0 code1 code2 code3 code4 code5 code6 cal vt vcm ib_dac vdd vss trim_dac

xbuffer y vout ib_buf vdd vss buffer

* comparator input branches
* equal kit resistors and mims on both inputs, so kickback sees the same impedance at every corner
* whatever the next stage hangs on vout
* three 30 um mim units a side, 5.45 pF, the largest unit the layout generator draws
* 1000 um of res_high_po a side (1.0 MOhm) holds the strobe's kick on the mims for about 10 us, past
* the decision, because vout and vcm return it at different rates
xsignalresistor vout inp vss sky130_fd_pr__res_high_po w=0.35 l=1000
xsignalcapacitor1 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignalcapacitor2 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsignalcapacitor3 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferenceresistor vcm inn vss sky130_fd_pr__res_high_po w=0.35 l=1000
xreferencecapacitor1 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferencecapacitor2 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreferencecapacitor3 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads, equal on both comparator inputs
cwirevout vout vss 30f
cwireinp inp vss 20f
cwireinn inn vss 20f
cwirevt vt vss 20f

xcomparator inp inn cmp_clk cmp vdd vss comparator

* calibration short of the input
xcalswitch ve vcm cal vdd vss tgate
.ends
