first transconductor: mean output shift under biphasic input pulses
* bias as in the whole circuit: the bias cell from the reference, vt through the trim resistor
* the transconductor is a block of the drawn core, which comes flat, so its schematic is included here
.include $ROOT/cells/rct_matched.sp

vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.9
rcmsource cmsource vcm 10k
ireference vdd iref 10n
rreference vdd iref 10g
xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd 0 bias

* loads standing in for the other consumers of the bias
xloaddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadgm3 ib_gm3 ib_gm3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadgm3b ib_gm3b ib_gm3b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadgm4 ib_gm4 ib_gm4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadgm4b ib_gm4b ib_gm4b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* biphasic +/-200 mV, 200 us a phase at 50 Hz, through the electrode's series resistance
.param amplitude=0.2 step=0 period=20m phase=200u
vpulse source 0 pulse({0.9+step} {0.9+step+amplitude} 0 1u 1u {phase-1u} {period})
vreturn source2 source pulse(0 {-amplitude} {phase} 1u 1u {phase-1u} {period})
rseries source2 ve 5k
* the trim dac's load on vt, one 2 meg body of the kit's resistor as in trim_dac
xtrim vt vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=271.1

* output held at vcm, its current measured
vhold x cmhold 0
rhold cmhold vcm 1

xgm1 ve vt x vcasn1 vcasp ib_gm1 vdd 0 rct_matched

* gm2 shares vcasn1 and loads it as in the biquad, its inputs and output held at vcm
vhold2 output2 cmhold 0
xgm2 vcm vcm output2 vcasn1 vcasp ib_gm2 vdd 0 rct_matched

* the mean shift is a difference of sub-picoampere currents, which the shared reltol of 1e-4
* read up to 0.37 mV low, so the deck sets its own
.option reltol=1e-5 abstol=1e-16

.include $ROOT/benches/rect_measure.inc
.end
