.subckt buffer in out ib vdd vss
xamplifier in out out ib vdd vss buffer_amplifier
.ends

* the open-loop amplifier is a subcircuit of its own so that the loop can be broken at out
.subckt buffer_amplifier inp inn out ib vdd vss

* bias mirror, 10 nA tail and about 125 nA in the output stage
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink out ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input pair, 80 um2 each for about 0.5 mV sigma
xinp first inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
* w/l of 20 keeps the source-gate drop low, so the pair stays saturated at 1.15 V in on 1.62 V
xloadn mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadp first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output stage and miller capacitor
* no nulling resistor: the right-half-plane zero gm/cc sits near 30 times the unity-gain frequency
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
xcompensation1 first out sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcompensation2 first out sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* estimated wire loads
cwirefirst first vss 5f
cwiremirror mirror vss 3f
cwiretail tail vss 3f
.ends
