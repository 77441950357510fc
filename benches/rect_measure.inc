* mean output current with pulses, without, and with a 10 mV input step
* the deck holds the output at vcm through vhold and sets the parameters amplitude and step
.control
set num_threads=1
* newton lands two wide cells on one replica in false states, so each run starts from a 0.5 s power-up
optran 0 0 0 1m 0.5 0
save i(vhold)
tran 2u 300m 0 20u
meas tran pulsed avg i(vhold) from=100m to=300m
set pulsed_value = $&pulsed
alterparam amplitude=0
reset
tran 2u 300m 0 20u
meas tran quiet avg i(vhold) from=100m to=300m
set quiet_value = $&quiet
alterparam step=0.01
reset
tran 2u 300m 0 20u
meas tran stepped avg i(vhold) from=100m to=300m
let gm = (stepped - $quiet_value) / 0.01
let shift_signed = 1e3 * ($pulsed_value - $quiet_value) / gm
let shift = abs(shift_signed)
let gm_pav = 1e12 * gm
echo "gm_pav = $&gm_pav"
echo "shift_mv = $&shift"
echo "shift_signed_mv = $&shift_signed"
.endc
