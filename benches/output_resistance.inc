* output resistance of a held output, read at 0.1 mHz as the division between rheld and the output
* the deck holds out at vcm through vout and rheld (1 Ohm for its dc analyses) and sets gm_pav
* the held source's own ac current is resolved only to about 1.4e-14 S, which is 4% of the conductance at tt
.control
alter vout ac=1
alter rheld = 10g
ac lin 1 0.1m 0.1m
let division = v(out) - v(vcm)
let zout = 1/real((1 - division)/(10g*division))
let zout_t = zout/1e12
let a_held = zout*$gm_pav*1e-12
echo "zout_tohm = $&zout_t"
echo "gain_open = $&a_held"
.endc
