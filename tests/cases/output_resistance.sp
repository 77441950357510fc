output resistance measurement on a known output
* a resistor rout and 2 pF from out, 0.1 pA of offset current, gm of 200 pA/V

.param rout=3t
vcmsource vcm0 0 0.9
rcm vcm0 vcm 10k
vout held vcm 0
rheld held out 1
rload out vcm {rout}
cload out 0 2p
ioffset vcm out 0.1p

.control
set num_threads=1
set gm_pav = 200
.endc

.include $ROOT/benches/output_resistance.inc
.end
