.subckt rct inp inr out vcasn vcasp ib vdd vss

* follower bias
* one diode unit on ib, two units on each sink, so each follower runs at twice ib
xbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr1 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr2 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input followers
* native devices sit near zero vgs, so each stack top stays within 0.2 V of its input
xfp vdd inp tp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=4 ad=7.25 as=14.5 pd=51.16 ps=102.32
xfr vdd inr tr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=4 ad=7.25 as=14.5 pd=51.16 ps=102.32

* input stacks
* m15 is short because its drain-induced barrier lowering sets the effective early voltage near 1.5 V
* m16 and m26 are each four 20/20 in series, 1600 um2, which lifts sp by about 0.1 V so that m26 stays saturated at ff_hot
* a single 75/20 device gave about 2.2 times the shot noise of its current in the kit's model, a chain about 1.0
xm15pa tp vcasn sp vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=10 ad=145 as=159.5 pd=1003 ps=1103
xm15pb tp vcasn sp vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=10 ad=145 as=159.5 pd=1003 ps=1103
xm16p sp sp m16p_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16pc m16p_1 sp m16p_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16pd m16p_2 sp m16p_low vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16pb m16p_low sp vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm15ra tr vcasn sr vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=10 ad=145 as=159.5 pd=1003 ps=1103
xm15rb tr vcasn sr vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=10 ad=145 as=159.5 pd=1003 ps=1103
xm16r sr sr m16r_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16rc m16r_1 sr m16r_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16rd m16r_2 sr m16r_low vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16rb m16r_low sr vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos mirrors
* m26 copies m16, m36 is a long cascode on vcasn for an open-loop gain above 300
xm26p np sp m26p_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26pc m26p_1 sp m26p_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26pd m26p_2 sp m26p_low vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26pb m26p_low sp vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm36p pgate vcasn np vss sky130_fd_pr__nfet_01v8 w=800 l=4 nf=8 ad=116 as=145 pd=802.32 ps=1002.9
xm26r nr sr m26r_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26rc m26r_1 sr m26r_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26rd m26r_2 sr m26r_low vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26rb m26r_low sr vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm36r out vcasn nr vss sky130_fd_pr__nfet_01v8 w=800 l=4 nf=8 ad=116 as=145 pd=802.32 ps=1002.9

* pmos mirror
* m27 and m28 at 6000 um2 carry the mirror's matching, m37 and m38 at l 8 set the output resistance
* m27 and m28 are drawn as eight 62.5/12 units in two checkerboard rows, each unit with strips of its own
* low-voltage cascode on vcasp, since two stacked pmos diodes leave no room for out at 1.62 V
xm27 qp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=12 nf=8 ad=145 as=145 pd=1004.64 ps=1004.64
xm37 pgate vcasp qp vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
xm28 hp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=12 nf=8 ad=145 as=145 pd=1004.64 ps=1004.64
xm38 out vcasp hp vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
.ends
