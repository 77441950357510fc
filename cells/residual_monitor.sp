.subckt residual_monitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd vss

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm4 ib_dac ib_buf vdd vss bias

xcore ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm4 vdd vss biquad

xdac code0 code1 code2 code3 code4 code5 code6 cal vt vcm ib_dac vdd vss trim_dac

xbuffer y vout ib_buf vdd vss buffer

* comparator reference branch
* 5.43 pf matches vout as the comparator sees it, the 5 pf next stage plus the buffer's own output
xkickresistor vcm inn vss sky130_fd_pr__res_high_po w=0.35 l=100
xkickcapacitor inn vss sky130_fd_pr__cap_mim_m3_1 w=51.95 l=51.95

xcomparator vout inn cmp_clk cmp vdd vss comparator

* calibration short of the input
xcalswitch ve vcm cal vdd vss tgate
.ends
