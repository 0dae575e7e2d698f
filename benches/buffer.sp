pump buffer loop gain with the pump dummy node as its load

.param band = 0
.param ibias_ua = 10
.param vin = 0.6

.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/pump_buffer.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bias
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias ibias {ibias_ua*1e-6}
rbias vdd_bias ibias 1meg
vband band 0 {band*vdd}

* both directions steered to dummy, the heaviest load on the buffer
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

vctrl vctrl 0 dc {vin}

xpump up upb dn dnb band ibias nbias vctrl dummy track vdd vss charge_pump
xbuffer vctrl minus dummy nbias vdd vss pump_buffer

* the vco's track current at the held vctrl (benches/pump_track.sp, run first)
btrack track vss i = pwl(v(vctrl), 0.40, {track_0*1e-6}, 0.42, {track_1*1e-6}, 0.44, {track_2*1e-6}, 0.46, {track_3*1e-6}, 0.48, {track_4*1e-6}, 0.50, {track_5*1e-6}, 0.52, {track_6*1e-6}, 0.54, {track_7*1e-6}, 0.56, {track_8*1e-6}, 0.58, {track_9*1e-6}, 0.60, {track_10*1e-6}, 0.62, {track_11*1e-6}, 0.64, {track_12*1e-6}, 0.66, {track_13*1e-6}, 0.68, {track_14*1e-6}, 0.70, {track_15*1e-6}, 0.72, {track_16*1e-6}, 0.74, {track_17*1e-6}, 0.76, {track_18*1e-6}, 0.78, {track_19*1e-6}, 0.80, {track_20*1e-6})
cw_track track vss 10f

* probe in the feedback wire from the output back to the inverting input
vprobe minus dummy dc 0 ac 1

.control
set num_threads=1
save minus dummy

let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.6
let levels[2] = 0.8
let margins = vector(3)
let index = 0
while index < 3
  let level = levels[index]
  alterparam vin = $&level
  reset
  ac dec 40 1k 10g
  let loop = -v(dummy) / v(minus)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let unity = 0
  meas ac unity when loop_db=0 fall=1
  if unity > 0
    meas ac crossing_deg find loop_deg at=$&unity
    let margins[index] = 180 + crossing_deg
  else
    let margins[index] = 0
  end
  let index = index + 1
end

let phase_margin_deg = vecmin(margins)
let margin_low = margins[0]
let margin_mid = margins[1]
let margin_high = margins[2]
echo "phase_margin_deg = $&phase_margin_deg"
echo "margin_at_0v40_deg = $&margin_low"
echo "margin_at_0v60_deg = $&margin_mid"
echo "margin_at_0v80_deg = $&margin_high"
.endc

.end
