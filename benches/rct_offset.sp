transconductor offset contributions: +/-5 mV on each matched device's threshold in turn
* the transconductor is a block of the drawn core, which comes flat, so its schematic is included here
.include $ROOT/cells/rct_matched.sp

vdd vdd 0 {vdd}

* reference and common mode through their source impedances
iref vdd iref 10n
rref vdd iref 10g
vcm0 vcm0 0 0.9
rcm vcm0 vcm 10k

xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd 0 bias

* consumer diodes on the unused bias outputs
xl3 ib_gm3 ib_gm3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3b ib_gm3b ib_gm3b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib_gm4 ib_gm4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4b ib_gm4b ib_gm4b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm1 biased as in the biquad, output held at vcm
* gm2 is the same cell on the same bias, so its share equals gm1's
vinx1 inx1 vcm 0
vholdx1 outx1 vcm 0
xgm1 inx1 vcm outx1 vcasn1 vcasp ib_gm1 vdd 0 rct_matched
xl2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* klu takes about a sixth off each power-up; it stays out of the shared options because it breaks .noise
.options klu
.control
set num_threads=1
save i(vholdx1)
* newton alone can land on a false point with the bias collapsed, so every point ends a short power-up
optran 0 0 0 1m 0.5 0

* matched devices of one cell, by model
set nfets = ( xsp1 xsp2 xsp3 xsp4 xsr1 xsr2 xsr3 xsr4 xm15p xm15r xm16p xm16pc xm16pd xm16pb xm16r xm16rc xm16rd xm16rb xm26p xm26pc xm26pd xm26pb xm26r xm26rc xm26rd xm26rb xm36p xm36r )
set pfets = ( xm27 xm28 xm37 xm38 )
set natives = ( xfp xfr )

* gm from steps of +/-5 mV on inp
* the shared tolerances resolve the held output's current to about 7 fA, 4% of a 1 mV step, and
* the central difference cancels the curvature that a wider one-sided step would keep
* every op starts a new plot, so results are carried in variables
op
set i0x1 = $&i(vholdx1)
alter vinx1 dc=5m
op
set iupx1 = $&i(vholdx1)
alter vinx1 dc=-5m
op
let gm = (i(vholdx1) - $iupx1)/(-10m)
set gmx1 = $&gm
alter vinx1 dc=0
let gm1_pav = $gmx1*1e12

* a failed operating point falls back to a transient one that leaves the stacks starved
if gm1_pav < 50
  echo "error: gm of $&gm1_pav pA/V, no operating point"
  quit 1
end
let vos1_mv = -1e3*$i0x1/$gmx1
echo "gm1_pav = $&gm1_pav"
echo "vos1_nominal_mv = $&vos1_mv"

* sigma of the threshold from the kit's mismatch expressions, w and l in um
set sum = 0
set cell = 1
set gmc = $gmx1
foreach kind 1 2 3
  if $kind = 1
    set model = nfet_01v8
    set devices = ( $nfets )
  end
  if $kind = 2
    set model = pfet_01v8
    set devices = ( $pfets )
  end
  if $kind = 3
    set model = nfet_03v3_nvt
    set devices = ( $natives )
  end
  foreach dev $devices
    let d0 = @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[delvto]
    let wu = @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[w]*1e6
    let lu = @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[l]*1e6
    if $kind = 1
      let sig = 3.356/sqrt(lu*wu)*(0.008*8/lu+0.992)*(0.035*7/wu+0.965)*(0.001*56/(wu*lu)+0.999)
    end
    if $kind = 2
      let sig = 5.856/sqrt(lu*wu)
    end
    if $kind = 3
      let sig = 1.37*6.0/sqrt(lu*wu)*(0.026*10/wu+0.974)
    end
    set d0 = $&d0
    set wu = $&wu
    set lu = $&lu
    set sig = $&sig
    let dn = $d0 + 5m
    alter @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[delvto] = $&dn
    op
    let iu = i(vholdx{$cell})
    set iup = $&iu
    let dn = $d0 - 5m
    alter @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[delvto] = $&dn
    op
    let di = $iup - i(vholdx{$cell})
    alter @m.xgm{$cell}.{$dev}.msky130_fd_pr__{$model}[delvto] = $d0
    let sens = -di/($gmc*10m)
    let part = abs(sens)*$sig
    let total = $sum + part*part
    set sum = $&total
    echo "device $dev w $wu l $lu sigma_vt_mv $sig dvos_dvt $&sens vos_mv $&part"
  end
end
let sigma_mv = sqrt($sum)
echo "cell_sigma_mv = $&sigma_mv"

* gm1 and gm2 add at the output
let output_mv = sqrt(2*$sum)
echo "output_sigma_mv = $&output_mv"
.endc
.end
