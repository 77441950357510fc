rectification measurement on a known quadratic transconductor
* i = gm (ve - vcm) + curvature (ve - vcm)^2 + cubic (ve - vcm)^3 into the held output

.param amplitude=0.2 step=0 period=20m phase=200u
.param gm=200p curvature=100p cubic=0
vcmsource vcm 0 0.9
vpulse source 0 pulse({0.9+step} {0.9+step+amplitude} 0 1u 1u {phase-1u} {period})
vreturn source2 source pulse(0 {-amplitude} {phase} 1u 1u {phase-1u} {period})
rseries source2 ve 5k
rload ve 0 1t

vhold x cmhold 0
rhold cmhold vcm 1
* products, since ngspice takes the magnitude of a negative base under ^
belement 0 x i = {gm} * v(ve, vcm) + {curvature} * v(ve, vcm) * v(ve, vcm) + {cubic} * v(ve, vcm) * v(ve, vcm) * v(ve, vcm)

.include $ROOT/benches/rect_measure.inc
.end
