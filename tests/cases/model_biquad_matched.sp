.subckt biquad ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b vdd vss

* transconductors, gm1 and gm2 in the larger matched cell, gm3 and gm4 as two cells each
xgm1 ve vt x vcasn1 vcasp ib_gm1 vdd vss rct_matched
xgm2 vcm y x vcasn1 vcasp ib_gm2 vdd vss rct_matched
xgm3 x vcm y vcasn vcasp ib_gm3 vdd vss rct
xgm3b x vcm y vcasn vcasp ib_gm3b vdd vss rct
xgm4 vcm y y vcasn vcasp ib_gm4 vdd vss rct
xgm4b vcm y y vcasn vcasp ib_gm4b vdd vss rct

* capacitors
xc1_1 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xc2_1 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xinitx x vcm init vdd vss tgate
xinity y vcm init vdd vss tgate
.ends
