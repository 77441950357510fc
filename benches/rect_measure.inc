* mean output current with pulses, without, and with a 10 mV input step
* the deck holds the output at vcm through vhold and sets the parameters amplitude and step
.control
set num_threads=1
* newton lands two wide cells on one replica in false states, so each run starts from a 2 s power-up
* at ss_cold a 0.5 s start left the held current settling from 0.7 pA away with a 60 ms time constant,
* and the quiet current scatters by about 15 fA (0.07 mV) with the start's length and step, so a long start takes coarse steps
* reset drops the optran setting, and the newton and gmin steps it then tries overflow the kit's
* res_xhigh_po expressions at ss_cold, so it is given again after every reset
optran 0 0 0 10m 2 0
save i(vhold)
* the difference from the quiet run settles within the first period, so the next two are read
tran 2u 60m 0 20u
meas tran pulsed avg i(vhold) from=20m to=60m
set pulsed_value = $&pulsed
alterparam amplitude=0
reset
optran 0 0 0 10m 2 0
* without pulses each run stays at its power-up point
tran 2u 10m 0 20u
meas tran quiet avg i(vhold) from=2m to=10m
set quiet_value = $&quiet
alterparam step=0.01
reset
optran 0 0 0 10m 2 0
tran 2u 10m 0 20u
meas tran stepped avg i(vhold) from=2m to=10m
let gm = (stepped - $quiet_value) / 0.01
let shift_signed = 1e3 * ($pulsed_value - $quiet_value) / gm
let shift = abs(shift_signed)
let gm_pav = 1e12 * gm
echo "gm_pav = $&gm_pav"
echo "shift_mv = $&shift"
echo "shift_signed_mv = $&shift_signed"
.endc
