charge pump up and down current match over the vctrl range

.param band = 0
.param ibias_ua = 10
.param upstate = 1

.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/pump_buffer.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bias and band
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias ibias {ibias_ua*1e-6}
rbias vdd_bias ibias 1meg
vband band 0 {band*vdd}

* one direction held on, the other steered to dummy
vup up 0 {upstate*vdd}
vupb upb 0 {(1-upstate)*vdd}
vdn dn 0 {(1-upstate)*vdd}
vdnb dnb 0 {upstate*vdd}

* vctrl held by the bench
vctrl out 0 0.6

xpump up upb dn dnb band ibias nbias out dummy track vdd vss charge_pump
xbuffer out dummy dummy nbias vdd vss pump_buffer

* the vco's track current at each level of the sweep (benches/pump_track.sp, run first)
btrack track vss i = pwl(v(out), 0.40, {track_0*1e-6}, 0.42, {track_1*1e-6}, 0.44, {track_2*1e-6}, 0.46, {track_3*1e-6}, 0.48, {track_4*1e-6}, 0.50, {track_5*1e-6}, 0.52, {track_6*1e-6}, 0.54, {track_7*1e-6}, 0.56, {track_8*1e-6}, 0.58, {track_9*1e-6}, 0.60, {track_10*1e-6}, 0.62, {track_11*1e-6}, 0.64, {track_12*1e-6}, 0.66, {track_13*1e-6}, 0.68, {track_14*1e-6}, 0.70, {track_15*1e-6}, 0.72, {track_16*1e-6}, 0.74, {track_17*1e-6}, 0.76, {track_18*1e-6}, 0.78, {track_19*1e-6}, 0.80, {track_20*1e-6})
cw_track track vss 10f

.control
set num_threads=1
save vctrl#branch

alterparam upstate = 1
reset
dc vctrl 0.4 0.8 0.02
let iup = i(vctrl)

alterparam upstate = 0
reset
dc vctrl 0.4 0.8 0.02
let idn = -i(vctrl)

let mismatch = abs(dc1.iup - idn) / ((dc1.iup + idn) / 2) * 100
let mismatch_pct = vecmax(mismatch)
let iup_ua = dc1.iup[10] * 1e6
let idn_ua = idn[10] * 1e6
echo "mismatch_pct = $&mismatch_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
.endc

.end
