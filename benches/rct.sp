rct block bench: gm1 cell with the bias it has in the filter
* the transconductor is a block of the drawn core, which comes flat, so its schematic is included here
.include $ROOT/cells/rct_matched.sp

vdd vdd 0 {vdd}

* reference and common mode through their source impedances
iref vdd iref 10n
rref vdd iref 10g
vcm0 vcm0 0 0.9
rcm vcm0 vcm 10k

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd 0 bias

* consumer diodes on the other bias outputs
xl2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib_gm3 ib_gm3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3b ib_gm3b ib_gm3b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib_gm4 ib_gm4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4b ib_gm4b ib_gm4b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell under test, inputs about vcm, output held at vcm
vin inp vcm 0
vref inr vcm 0
vout held vcm 0
rheld held out 1
x1 inp inr out vcasn1 vcasp ib_gm1 vdd 0 rct_matched

.control
set num_threads=1
* newton alone can land on a false point with the bias collapsed, so the first point ends a short power-up
optran 0 0 0 1m 0.5 0
save vcasn vcasn1 vcasp v(out) v(vcm) v(x1.tp) v(x1.tr) i(vout) i(vdd) @m.x1.xm16p.msky130_fd_pr__nfet_01v8[id] @m.x1.xm16r.msky130_fd_pr__nfet_01v8[id] @m.x1.xfp.msky130_fd_pr__nfet_03v3_nvt[id]

* operating point
op
let stack_inp = @m.x1.xm16p.msky130_fd_pr__nfet_01v8[id]*1e12
let stack_inr = @m.x1.xm16r.msky130_fd_pr__nfet_01v8[id]*1e12
let follower = @m.x1.xfp.msky130_fd_pr__nfet_03v3_nvt[id]*1e9
let iout0 = i(vout)*1e12
let v_casn = v(vcasn)
let v_casn1 = v(vcasn1)
let v_casp = v(vcasp)
echo "stack_pa = $&stack_inp"
echo "stack_inr_pa = $&stack_inr"
echo "follower_na = $&follower"
echo "iout_vcm_pa = $&iout0"
set held_pa = $&iout0
echo "vcasn_v = $&v_casn"
echo "vcasn1_v = $&v_casn1"
echo "vcasp_v = $&v_casp"

* transfer about vcm
dc vin -0.25 0.25 0.005
let iout = i(vout)
let gmv = deriv(iout)
let n0 = 50
let gm = gmv[n0]*1e12
let i16 = @m.x1.xm16p.msky130_fd_pr__nfet_01v8[id]
let vtop = v(x1.tp)
let zin = deriv(vtop)/deriv(i16)
let ve = zin[n0]*i16[n0]
let af = deriv(vtop)
let afol = af[n0]
let lin_lo = (iout[10]-iout[n0])/(gmv[n0]*(-0.2))
let lin_hi = (iout[90]-iout[n0])/(gmv[n0]*0.2)
let lo = lin_lo
let hi = lin_hi
echo "gm_pav = $&gm"

* gm1 and gm2 are the same cell on the same bias, so their systematic offsets add at the output
let systematic = 2e3*abs($held_pa)/gm
echo "systematic_offset_mv = $&systematic"
echo "early_v = $&ve"
echo "follower_gain = $&afol"
echo "gm_ratio_m200mv = $&lo"
echo "gm_ratio_p200mv = $&hi"

set gm_pav = $&gm

.endc

.include $ROOT/benches/output_resistance.inc
.end
