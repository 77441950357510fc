.subckt bias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd vss

* reference diode
* five unit devices at 2 nA each, the unit current of the copies below
xnref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos reference
xnmp1 pref_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmp2 pref_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmp3 pref_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmp4 pref_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes on vcm hold the nmos copies within 50 mV of the diode's drain, which would
* otherwise sit 0.5 to 0.8 V higher and run the outputs 5 to 8% high
xnmpc pref vcm pref_n vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref1 pref_q pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref2 pref_q pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref3 pref_q pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref4 pref_q pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascodes on vcasp hold every pmos copy at the diode's drain voltage
xprefc pref vcasp pref_q vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference for the 1 nA outputs, one nmos unit into four diode units at 0.5 nA each
* parallel units only: a series pair carried 0.61 of a unit, not half, because the upper
* device's subthreshold slope factor (about 2.2) is well above its body-effect factor (1.25)
xnquarter pref_quarter_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnquarterc pref_quarter vcm pref_quarter_n vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpquarter_1 pref_quarter_q pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpquarter_2 pref_quarter_q pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpquarter_3 pref_quarter_q pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpquarter_4 pref_quarter_q pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpquarterc pref_quarter vcasp pref_quarter_q vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias current outputs
xpgm1_1 q_gm1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm1_2 q_gm1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm1_3 q_gm1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm1_4 q_gm1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm1_5 q_gm1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm1 ib_gm1 vcasp q_gm1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbuf_1 q_buf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf_2 q_buf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf_3 q_buf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf_4 q_buf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf_5 q_buf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbuf ib_buf vcasp q_buf vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdac_1 q_dac pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdac_2 q_dac pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdac_3 q_dac pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdac_4 q_dac pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdac ib_dac vcasp q_dac vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm2 shares vcasn1 with gm1, so its followers run at gm1's 10 nA and their level shift matches the replica's
xpgm2_1 q_gm2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm2_2 q_gm2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm2_3 q_gm2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm2_4 q_gm2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm2_5 q_gm2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm2 ib_gm2 vcasp q_gm2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two units on pref_quarter make each 1 nA output
xpgm3_1 q_gm3 pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm3_2 q_gm3 pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm3 ib_gm3 vcasp q_gm3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgm3b_1 q_gm3b pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm3b_2 q_gm3b pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm3b ib_gm3b vcasp q_gm3b vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgm4_1 q_gm4 pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm4_2 q_gm4 pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm4 ib_gm4 vcasp q_gm4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgm4b_1 q_gm4b pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm4b_2 q_gm4b pref_quarter vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgm4b ib_gm4b vcasp q_gm4b vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascode bias
* a weak diode at 2 nA puts vcasp about 0.35 V below the mirror gates, mid-window of the low-voltage cascode
xncp1 vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 vcasp vcasp pcp_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp2 pcp_1 vcasp pcp_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp3 pcp_2 vcasp pcp_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp4 pcp_3 vcasp pcp_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp5 pcp_4 vcasp pcp_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp6 pcp_5 vcasp pcp_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp7 pcp_6 vcasp pcp_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp8 pcp_7 vcasp pcp_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp9 pcp_8 vcasp pcp_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp10 pcp_9 vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcasn replica at a quarter of the stack
xfol vdd vcm top vss sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
* follower sink at 0.5 nA, a quarter of the gm2-gm4 followers
xnfs_1 top iref nfs__1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs_2 nfs__1 iref nfs__2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs_3 nfs__2 iref nfs__3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs_4 nfs__3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr15 top vcasn rs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=5 ad=72.5 as=87 pd=501.5 ps=601.8
* rct's m16 and m26 chains at a quarter of their width
xr16 rs rs r16_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr16c r16_1 rs r16_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr16d r16_2 rs r16_low vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr16b r16_low rs vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr26 vcasn rs r26_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr26c r26_1 rs r26_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr26d r26_2 rs r26_low vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr26b r26_low rs vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* forty units in series give about 100 pA against the stack quarter
xpi0_1 q_i0 pref pi0__1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_2 pi0__1 pref pi0__2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_3 pi0__2 pref pi0__3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_4 pi0__3 pref pi0__4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_5 pi0__4 pref pi0__5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_6 pi0__5 pref pi0__6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_7 pi0__6 pref pi0__7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_8 pi0__7 pref pi0__8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_9 pi0__8 pref pi0__9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_10 pi0__9 pref pi0__10 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_11 pi0__10 pref pi0__11 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_12 pi0__11 pref pi0__12 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_13 pi0__12 pref pi0__13 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_14 pi0__13 pref pi0__14 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_15 pi0__14 pref pi0__15 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_16 pi0__15 pref pi0__16 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_17 pi0__16 pref pi0__17 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_18 pi0__17 pref pi0__18 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_19 pi0__18 pref pi0__19 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_20 pi0__19 pref pi0__20 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_21 pi0__20 pref pi0__21 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_22 pi0__21 pref pi0__22 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_23 pi0__22 pref pi0__23 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_24 pi0__23 pref pi0__24 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_25 pi0__24 pref pi0__25 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_26 pi0__25 pref pi0__26 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_27 pi0__26 pref pi0__27 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_28 pi0__27 pref pi0__28 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_29 pi0__28 pref pi0__29 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_30 pi0__29 pref pi0__30 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_31 pi0__30 pref pi0__31 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_32 pi0__31 pref pi0__32 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_33 pi0__32 pref pi0__33 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_34 pi0__33 pref pi0__34 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_35 pi0__34 pref pi0__35 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_36 pi0__35 pref pi0__36 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_37 pi0__36 pref pi0__37 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_38 pi0__37 pref pi0__38 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_39 pi0__38 pref pi0__39 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0_40 pi0__39 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci0 vcasn vcasp q_i0 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_1 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_2 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_3 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcasn1 replica at a quarter of the stack
xfol1 vdd vcm top1 vss sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
* follower sink at 10 nA, a quarter of the gm1 followers
xnfs1p1 top1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs1p2 top1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs1p3 top1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs1p4 top1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfs1p5 top1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter of rct_matched's stack, its m16 and m26 as chains of four like the cell's
xr151 top1 vcasn1 rs1 vss sky130_fd_pr__nfet_01v8 w=3000 l=0.15 nf=30 ad=435 as=449.5 pd=3008.7 ps=3109
xr161 rs1 rs1 r161_1 vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr161c r161_1 rs1 r161_2 vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr161d r161_2 rs1 r161_low vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr161b r161_low rs1 vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr261 vcasn1 rs1 r261_1 vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr261c r261_1 rs1 r261_2 vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr261d r261_2 rs1 r261_low vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
xr261b r261_low rs1 vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6
* forty units in series give about 100 pA against the stack quarter
xpi01_1 q_i01 pref pi01__1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_2 pi01__1 pref pi01__2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_3 pi01__2 pref pi01__3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_4 pi01__3 pref pi01__4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_5 pi01__4 pref pi01__5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_6 pi01__5 pref pi01__6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_7 pi01__6 pref pi01__7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_8 pi01__7 pref pi01__8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_9 pi01__8 pref pi01__9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_10 pi01__9 pref pi01__10 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_11 pi01__10 pref pi01__11 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_12 pi01__11 pref pi01__12 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_13 pi01__12 pref pi01__13 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_14 pi01__13 pref pi01__14 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_15 pi01__14 pref pi01__15 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_16 pi01__15 pref pi01__16 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_17 pi01__16 pref pi01__17 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_18 pi01__17 pref pi01__18 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_19 pi01__18 pref pi01__19 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_20 pi01__19 pref pi01__20 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_21 pi01__20 pref pi01__21 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_22 pi01__21 pref pi01__22 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_23 pi01__22 pref pi01__23 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_24 pi01__23 pref pi01__24 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_25 pi01__24 pref pi01__25 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_26 pi01__25 pref pi01__26 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_27 pi01__26 pref pi01__27 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_28 pi01__27 pref pi01__28 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_29 pi01__28 pref pi01__29 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_30 pi01__29 pref pi01__30 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_31 pi01__30 pref pi01__31 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_32 pi01__31 pref pi01__32 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_33 pi01__32 pref pi01__33 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_34 pi01__33 pref pi01__34 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_35 pi01__34 pref pi01__35 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_36 pi01__35 pref pi01__36 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_37 pi01__36 pref pi01__37 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_38 pi01__37 pref pi01__38 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_39 pi01__38 pref pi01__39 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi01_40 pi01__39 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci01 vcasn1 vcasp q_i01 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twelve units hold vcasn1 against the pulses that gm1's wide m15 couples in through its gate-drain overlap
xc1_1 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 vcasn1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
