bias block bench: supply ramp from 0 V and operating point

vdd vdd 0 pwl(0 0 100u 0 1.1m {vdd})

* reference and common mode through their source impedances
iref vdd iref 10n
rref vdd iref 10g
vcm0 vcm0 0 0.9
rcm vcm0 vcm 10k

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd 0 bias

* consumer diodes
xl1 ib_gm1 ib_gm1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib_gm3 ib_gm3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3b ib_gm3b ib_gm3b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib_gm4 ib_gm4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4b ib_gm4b ib_gm4b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vdd iref vcasn vcasn1 vcasp i(vdd) @m.xl1.msky130_fd_pr__nfet_01v8[id] @m.xl2.msky130_fd_pr__nfet_01v8[id] @m.xl3.msky130_fd_pr__nfet_01v8[id] @m.xl3b.msky130_fd_pr__nfet_01v8[id] @m.xl4.msky130_fd_pr__nfet_01v8[id] @m.xl4b.msky130_fd_pr__nfet_01v8[id] @m.xld.msky130_fd_pr__nfet_01v8[id] @m.xlb.msky130_fd_pr__nfet_01v8[id]

* start-up from a 1 ms supply ramp
tran 10u 300m 0 1m
let n = length(time) - 1
let i1 = @m.xl1.msky130_fd_pr__nfet_01v8[id]*1e9
let i2 = @m.xl2.msky130_fd_pr__nfet_01v8[id]*1e9
let i3 = @m.xl3.msky130_fd_pr__nfet_01v8[id]*1e9
let i3b = @m.xl3b.msky130_fd_pr__nfet_01v8[id]*1e9
let i4 = @m.xl4.msky130_fd_pr__nfet_01v8[id]*1e9
let i4b = @m.xl4b.msky130_fd_pr__nfet_01v8[id]*1e9
let idac = @m.xld.msky130_fd_pr__nfet_01v8[id]*1e9
let ibuf = @m.xlb.msky130_fd_pr__nfet_01v8[id]*1e9

* settled values at the end of the ramp run
let vcasn_v = v(vcasn)[n]
let vcasn1_v = v(vcasn1)[n]
let vcasp_v = v(vcasp)[n]
let ib_gm1_na = i1[n]
let ib_gm2_na = i2[n]
let ib_gm3_na = i3[n]
let ib_gm3b_na = i3b[n]
let ib_gm4_na = i4[n]
let ib_gm4b_na = i4b[n]
let ib_dac_na = idac[n]
let ib_buf_na = ibuf[n]
let iref_total = 10 + (v(vdd)[n]-v(iref)[n])/10
let idd_own_na = -i(vdd)[n]*1e9 - iref_total - ib_gm1_na - ib_gm2_na - ib_gm3_na - ib_gm3b_na - ib_gm4_na - ib_gm4b_na - ib_dac_na - ib_buf_na
echo "vcasn_v = $&vcasn_v"
echo "vcasn1_v = $&vcasn1_v"
echo "vcasp_v = $&vcasp_v"
echo "ib_gm1_na = $&ib_gm1_na"
echo "ib_gm2_na = $&ib_gm2_na"
echo "ib_gm3_na = $&ib_gm3_na"
echo "ib_gm3b_na = $&ib_gm3b_na"
echo "ib_gm4_na = $&ib_gm4_na"
echo "ib_gm4b_na = $&ib_gm4b_na"
echo "ib_dac_na = $&ib_dac_na"
echo "ib_buf_na = $&ib_buf_na"
echo "idd_own_na = $&idd_own_na"

* settling, from the start of the ramp to the last time outside 5 % of the final value
let ramp_start = 100u
let settle_gm1_ms = 1e3*(vecmax(time*(abs(i1/ib_gm1_na - 1) gt 0.05)) - ramp_start)
let settle_gm2_ms = 1e3*(vecmax(time*(abs(i2/ib_gm2_na - 1) gt 0.05)) - ramp_start)
let settle_gm3_ms = 1e3*(vecmax(time*(abs(i3/ib_gm3_na - 1) gt 0.05)) - ramp_start)
let settle_gm3b_ms = 1e3*(vecmax(time*(abs(i3b/ib_gm3b_na - 1) gt 0.05)) - ramp_start)
let settle_gm4_ms = 1e3*(vecmax(time*(abs(i4/ib_gm4_na - 1) gt 0.05)) - ramp_start)
let settle_gm4b_ms = 1e3*(vecmax(time*(abs(i4b/ib_gm4b_na - 1) gt 0.05)) - ramp_start)
let settle_dac_ms = 1e3*(vecmax(time*(abs(idac/ib_dac_na - 1) gt 0.05)) - ramp_start)
let settle_buf_ms = 1e3*(vecmax(time*(abs(ibuf/ib_buf_na - 1) gt 0.05)) - ramp_start)
let settle_vcasn_ms = 1e3*(vecmax(time*(abs(v(vcasn)/vcasn_v - 1) gt 0.05)) - ramp_start)
let settle_vcasn1_ms = 1e3*(vecmax(time*(abs(v(vcasn1)/vcasn1_v - 1) gt 0.05)) - ramp_start)
echo "settle_gm1_ms = $&settle_gm1_ms"
echo "settle_gm2_ms = $&settle_gm2_ms"
echo "settle_gm3_ms = $&settle_gm3_ms"
echo "settle_gm3b_ms = $&settle_gm3b_ms"
echo "settle_gm4_ms = $&settle_gm4_ms"
echo "settle_gm4b_ms = $&settle_gm4b_ms"
echo "settle_dac_ms = $&settle_dac_ms"
echo "settle_buf_ms = $&settle_buf_ms"
echo "settle_vcasn_ms = $&settle_vcasn_ms"
echo "settle_vcasn1_ms = $&settle_vcasn1_ms"

* an output that stays near zero or settles late is a failed start
let fraction_gm1 = ib_gm1_na/10
let fraction_dac = ib_dac_na/8
let fraction_buf = ib_buf_na/10
let fraction_gm2 = ib_gm2_na/10
compose fractions values $&fraction_gm1 $&fraction_gm2 $&ib_gm3_na $&ib_gm3b_na $&ib_gm4_na $&ib_gm4b_na $&fraction_dac $&fraction_buf
compose settles values $&settle_gm1_ms $&settle_gm2_ms $&settle_gm3_ms $&settle_gm3b_ms $&settle_gm4_ms $&settle_gm4b_ms $&settle_dac_ms $&settle_buf_ms $&settle_vcasn_ms $&settle_vcasn1_ms
let least_fraction = vecmin(fractions)
let error_pct = 100*vecmax(abs(fractions - 1))
echo "ib_error_pct = $&error_pct"
let latest_ms = vecmax(settles)
echo "least_fraction = $&least_fraction"
echo "settle_ms = $&latest_ms"
if least_fraction lt 0.5
  echo "error: an output did not start, $&least_fraction of its target"
  quit 1
end
if latest_ms gt 250
  echo "error: an output has not settled by the end of the run"
  quit 1
end
.endc
.end
