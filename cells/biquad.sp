.subckt biquad ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b vdd vss

* transconductors
* gm1 and gm2 set the output offset, so they are the matched cell and share vcasn1,
* whose replica follows that cell; both feed x, and a pulse on vcasn1 is common to both stacks of each
xgm1 ve vt x vcasn1 vcasp ib_gm1 vdd vss rct_matched
xgm2 vcm y x vcasn1 vcasp ib_gm2 vdd vss rct_matched
* the larger capacitor sits at y, where the current noise of gm3 and gm4 enters, and gm4 is two cells to hold q near 0.7
* gm3 is two cells as well so that x follows y one to one at dc, because x at twice y's swing cost 0.8 dB of dc gain at ss_cold
xgm3 x vcm y vcasn vcasp ib_gm3 vdd vss rct
xgm3b x vcm y vcasn vcasp ib_gm3b vdd vss rct
xgm4 vcm y y vcasn vcasp ib_gm4 vdd vss rct
xgm4b vcm y y vcasn vcasp ib_gm4b vdd vss rct

* c1 at x, 43.7 pF in 1.82 pF units
xc1_1 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* c2 at y, 49.1 pF in 1.82 pF units
xc2_1 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_13 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_15 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_17 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_19 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_21 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_23 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_24 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_25 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_26 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_27 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* init switches
xinitx x vcm init vdd vss tgate
xinity y vcm init vdd vss tgate
.ends
