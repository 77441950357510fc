bias block bench: supply ramp from 0 V and operating point

vdd vdd 0 pwl(0 0 100u 0 1.1m {vdd})

* reference and common mode through their source impedances
iref vdd iref 10n
rref vdd iref 10g
vcm0 vcm0 0 0.9
rcm vcm0 vcm 10k

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm4 ib_dac ib_buf vdd 0 bias

* consumer diodes
xl1 ib_gm1 ib_gm1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib_gm3 ib_gm3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib_gm4 ib_gm4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vdd iref vcasn vcasn1 vcasp i(vdd) @m.xl1.msky130_fd_pr__nfet_01v8[id] @m.xl2.msky130_fd_pr__nfet_01v8[id] @m.xl3.msky130_fd_pr__nfet_01v8[id] @m.xl4.msky130_fd_pr__nfet_01v8[id] @m.xld.msky130_fd_pr__nfet_01v8[id] @m.xlb.msky130_fd_pr__nfet_01v8[id]

* start-up from a 1 ms supply ramp
tran 10u 300m
meas tran vcasn_ramp find v(vcasn) at=300m
meas tran vcasn1_ramp find v(vcasn1) at=300m
meas tran vcasp_ramp find v(vcasp) at=300m
meas tran t_vcasn when v(vcasn)=0.95*vcasn_ramp rise=1
let ts = t_vcasn*1e3
echo "vcasn_v = $&vcasn_ramp"
echo "vcasn1_v = $&vcasn1_ramp"
echo "vcasp_v = $&vcasp_ramp"
echo "vcasn_settle_ms = $&ts"

* settled values at the end of the ramp run
let n = length(time) - 1
let v3 = v(vcasp)[n]
let i1 = @m.xl1.msky130_fd_pr__nfet_01v8[id][n]*1e9
let i2 = @m.xl2.msky130_fd_pr__nfet_01v8[id][n]*1e9
let i3 = @m.xl3.msky130_fd_pr__nfet_01v8[id][n]*1e9
let i4 = @m.xl4.msky130_fd_pr__nfet_01v8[id][n]*1e9
let idac = @m.xld.msky130_fd_pr__nfet_01v8[id][n]*1e9
let ibuf = @m.xlb.msky130_fd_pr__nfet_01v8[id][n]*1e9
let iref_total = 10 + (v(vdd)[n]-v(iref)[n])/10
let iown = -i(vdd)[n]*1e9 - iref_total - i1 - i2 - i3 - i4 - idac - ibuf
echo "ib_gm1_na = $&i1"
echo "ib_gm2_na = $&i2"
echo "ib_gm3_na = $&i3"
echo "ib_gm4_na = $&i4"
echo "ib_dac_na = $&idac"
echo "ib_buf_na = $&ibuf"
echo "idd_own_na = $&iown"
.endc
.end
