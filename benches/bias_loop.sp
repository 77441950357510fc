bias replica loops broken at vcasn and vcasn1, loaded by the biquad
.include header.spice
.include netlist.spice
.include bias_open.spice
.include biquad.spice

* supply and references
vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.9
rcmsource cmsource vcm 10k
ireference vdd iref 10n
rreference vdd iref 10g

* bias with each replica's sensing gates on their own node
xbias iref vcm vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b ib_dac ib_buf vdd 0 vcasn_sense vcasn1_sense bias_open

* inductors close each loop for dc, capacitors inject the ac
lloop vcasn vcasn_sense 1e18
cinject vcasn_sense inject 1
vinject inject 0 dc 0 ac 1
lloop1 vcasn1 vcasn1_sense 1e18
cinject1 vcasn1_sense inject1 1
vinject1 inject1 0 dc 0 ac 0
* shorts that close the loop not under test
rclose vcasn vcasn_sense 1e30
rclose1 vcasn1 vcasn1_sense 1e30

* biquad held at vcm by its init switches, inputs at vcm through the dac's and electrode's resistances
vhigh high 0 {vdd}
rinit high init 1k
rve vcm ve 5k
rvt vcm vt 100k
xbiquad ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b vdd 0 biquad

* the dac's and buffer's bias inputs
xdacload ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* every node gets 1 POhm to ground, a femtoampere against the picoampere stacks, so that newton
* finds no singular matrix where a follower is off in its first iterates
.options rshunt=1e15
* with gm3 and gm4 at two cells each, newton's first try at tt met a singular matrix that gmin stepping
* then cleared, so every operating point goes to gmin stepping at once
.options noopiter

.control
set num_threads=1
save vcasn vcasn_sense vcasn1 vcasn1_sense x y vcm

* dc operating point, refused if a replica sits at a rail
* vcasn reaches 75 mV at ff_hot with the wide replica, so only a collapse below 20 mV is refused
op
let vcasn_v = v(vcasn)
let vcasn1_v = v(vcasn1)
let held_error = abs(v(x) - v(vcm)) + abs(v(y) - v(vcm))
echo "vcasn_v = $&vcasn_v"
echo "vcasn1_v = $&vcasn1_v"
if vcasn_v lt 20m or vcasn_v gt 1.2 or vcasn1_v lt 20m or vcasn1_v gt 1.2
  echo "error: a replica control node sits at a rail"
  quit 1
end
if held_error gt 10m
  echo "error: biquad not held at vcm, $&held_error V"
  quit 1
end

* vcasn loop, the vcasn1 loop closed
alter cinject1 = 1e-30
alter rclose1 = 1
ac dec 40 1m 100k
let loop = -v(vcasn)/v(vcasn_sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_vcasn_db = loop_db[0]
echo "dc_vcasn_db = $&dc_vcasn_db"
wrdata loop_vcasn.txt loop_db loop_phase

* vcasn1 loop, the vcasn loop closed
alter cinject1 = 1
alter rclose1 = 1e30
alter cinject = 1e-30
alter rclose = 1
alter @vinject[acmag] = 0
alter @vinject1[acmag] = 1
ac dec 40 1m 100k
let loop1 = -v(vcasn1)/v(vcasn1_sense)
let loop1_db = db(loop1)
let loop1_phase = 180/pi*cph(loop1)
let dc_vcasn1_db = loop1_db[0]
echo "dc_vcasn1_db = $&dc_vcasn1_db"
wrdata loop_vcasn1.txt loop1_db loop1_phase
.endc
.end
