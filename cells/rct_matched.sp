.subckt rct_matched inp inr out vcasn vcasp ib vdd vss

* follower bias
* one diode unit on ib and four units on each sink, so each follower runs at four times ib
* tp falls on a negative input step only as fast as its sink discharges m15's drain, and at twice
* ib the lag rectified about 0.9 mV of the pulse rejection, so the sinks doubled for 0.4 mV
xbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4 tp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr1 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr2 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr3 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr4 tr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input followers
xfp vdd inp tp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=4 ad=7.25 as=14.5 pd=51.16 ps=102.32
xfr vdd inr tr vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=4 ad=7.25 as=14.5 pd=51.16 ps=102.32

* input stacks
* m15 at six times rct's width, same length and current, for 0.11 mV of threshold sigma (2.4 mV of the cell's offset)
* it sits deep in weak inversion with its vgs near zero, and its 1740 um2 of drain at tp is the price
* m16 and m26 are each four 150/20 in series, 12000 um2, which lifts sp to about 0.24 V (0.17 V at ff_hot)
* so that m26 stays saturated
* each chain device is drawn as two separate 75/20 units with strips of their own, hence its areas
xm15p tp vcasn sp vss sky130_fd_pr__nfet_01v8 w=12000 l=0.15 nf=120 ad=1740 as=1769 pd=12034.8 ps=12135.1
xm16p sp sp m16p_1 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16pc m16p_1 sp m16p_2 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16pd m16p_2 sp m16p_low vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16pb m16p_low sp vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm15r tr vcasn sr vss sky130_fd_pr__nfet_01v8 w=12000 l=0.15 nf=120 ad=1740 as=1769 pd=12034.8 ps=12135.1
xm16r sr sr m16r_1 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16rc m16r_1 sr m16r_2 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16rd m16r_2 sr m16r_low vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm16rb m16r_low sr vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16

* nmos mirrors
* m36 is wide and short so that its vgs nearly matches m15's and np sits within 15 mV of sp
* at l 0.5 it still cascodes m26 for an open-loop gain of 850 at tt and 475 at ff_hot
* its junctions on np and pgate leak about 95 pA into the pmos mirror at ff_hot, which raises m27's and m28's offset share
xm26p np sp m26p_1 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26pc m26p_1 sp m26p_2 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26pd m26p_2 sp m26p_low vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26pb m26p_low sp vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm36p pgate vcasn np vss sky130_fd_pr__nfet_01v8 w=4000 l=0.5 nf=40 ad=580 as=609 pd=4011.6 ps=4212.2
xm26r nr sr m26r_1 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26rc m26r_1 sr m26r_2 vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26rd m26r_2 sr m26r_low vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm26rb m26r_low sr vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=2 ad=43.5 as=43.5 pd=301.16 ps=301.16
xm36r out vcasn nr vss sky130_fd_pr__nfet_01v8 w=4000 l=0.5 nf=40 ad=580 as=609 pd=4011.6 ps=4212.2

* pmos mirror
* m27 and m28 at 24000 um2 each in 30 um fingers, about 2 mV each of the cell's offset
* low-voltage cascode on vcasp, since two stacked pmos diodes leave no room for out at 1.62 V
xm27 qp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=20 nf=40 ad=174 as=182.7 pd=1211.6 ps=1272.18
xm37 pgate vcasp qp vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
xm28 hp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=20 nf=40 ad=174 as=182.7 pd=1211.6 ps=1272.18
xm38 out vcasp hp vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
.ends
