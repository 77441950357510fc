.subckt tgate a b en vdd vss

* enable buffer
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp enn enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufn enn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* antenna diode on en, whose met3 route in the core reaches only two small gates
* 1.6 um square: the kit's table allows a met3 ratio near 4400 only with 4.4 um2 of diode on the net
xantenna vss en sky130_fd_pr__diode_pw2nd_05v5 area=2.56 perim=6.4

* switch pair
* lvt so ron stays under 25 kohm at mid-rail on a 1.62 V slow supply, l 0.5 against off leakage
xswn a enn b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
