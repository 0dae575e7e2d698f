vco track current over the pump's vctrl range

.param band = 0
.param ibias_ua = 10

.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/vco_amp.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bias from a copy of the pump's diode group
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias nbias {ibias_ua*1e-6}
rbias vdd_bias nbias 1meg
xmn_bias1 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias2 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias3 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias4 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias5 nbias nbias vss vss sg13_lv_nmos w=10u l=8u

vband band 0 {band*vdd}
vvco_on vco_on 0 {vdd}
vctrl vctrl 0 0.6

* the track sink's drain held near the pump's pbias, ring1 held low
xvco drive sense band vco_on nbias clk_vco tap_vco track vdd vss vco
xamp vctrl sense drive nbias vdd vss vco_amp
vtrack track 0 {vdd/2}
vring_hold xvco.ring1 0 0
cw_drive drive vss 4f
cw_sense sense vss 4f

.control
set num_threads=1
save vtrack#branch

* the pump benches' sweep, 0.40 to 0.80 V in 20 mV steps
dc vctrl 0.4 0.8 0.02
let track = -i(vtrack) * 1e6
let index = 0
while index < length(track)
  let value = track[index]
  echo "track_$&index = $&value"
  let index = index + 1
end
.endc

.end
