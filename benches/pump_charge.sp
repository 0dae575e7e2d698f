net pump charge a reference cycle with ref and fb in phase

.param band = 0
.param ibias_ua = 10
.param vin = 0.6
.param tref = {8n / (1 + 0.25*band)}
.param tfirst = 2n
.csparam tref = {tref}
.csparam tfirst = {tfirst}
.csparam half = {vdd/2}

.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/pump_buffer.spice
.include $ROOT/circuits/loop_filter.spice
.include $ROOT/circuits/divider.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bias and band
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias ibias {ibias_ua*1e-6}
rbias vdd_bias ibias 1meg
vband band 0 {band*vdd}

venable enable 0 pwl(0 0 1n 0 1.08n {vdd})

* reference, placed on fb by the first run
vref ref_src 0 pulse(0 {vdd} {tfirst} 80p 80p {tref/2-80p} {tref})
rref ref_src ref 200

* fb from the divider's own output chain, clocked at eight times the reference
vclock clock_src 0 pulse(0 {vdd} 0.3n 40p 40p {tref/16-40p} {tref/8})
rclock clock_src tap 200
xdivider tap enable fb early late vdd vss divider

* vctrl held by the bench
vhold vctrl 0 {vin}

xpfd ref fb enable up upb dn dnb vdd vss pfd
xpump up upb dn dnb band ibias nbias vctrl dummy track vdd vss charge_pump
xbuffer vctrl dummy dummy nbias vdd vss pump_buffer

* the vco's track current at the held vctrl (benches/pump_track.sp, run first)
btrack track vss i = pwl(v(vctrl), 0.40, {track_0*1e-6}, 0.42, {track_1*1e-6}, 0.44, {track_2*1e-6}, 0.46, {track_3*1e-6}, 0.48, {track_4*1e-6}, 0.50, {track_5*1e-6}, 0.52, {track_6*1e-6}, 0.54, {track_7*1e-6}, 0.56, {track_8*1e-6}, 0.58, {track_9*1e-6}, 0.60, {track_10*1e-6}, 0.62, {track_11*1e-6}, 0.64, {track_12*1e-6}, 0.66, {track_13*1e-6}, 0.68, {track_14*1e-6}, 0.70, {track_15*1e-6}, 0.72, {track_16*1e-6}, 0.74, {track_17*1e-6}, 0.76, {track_18*1e-6}, 0.78, {track_19*1e-6}, 0.80, {track_20*1e-6})

* the switch inputs, forced through switches for the current runs and left free in the transients
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e12
vforce force 0 0
vforce_up up_forced 0 0
vforce_upb upb_forced 0 0
vforce_dn dn_forced 0 0
vforce_dnb dnb_forced 0 0
sforce_up up up_forced force 0 force
sforce_upb upb upb_forced force 0 force
sforce_dn dn dn_forced force 0 force
sforce_dnb dnb dnb_forced force 0 force

* the filter is enabled from the operating point, so c1 starts charged to vctrl and draws no charge in the window
xfilter vctrl vdd vdd vss loop_filter

* wire loads of the top level, and the lock detector's inputs
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_dummy dummy vss 8f
cw_nbias nbias vss 15f
cw_track track vss 10f
cw_tap tap vss 6f
cw_fb fb vss 12f
cdetector_fb fb vss 2f
cdetector_early early vss 2f
cdetector_late late vss 2f

.ic v(xdivider.q0)=0 v(xdivider.q1)=0 v(xdivider.q2)=0 v(xdivider.q3)=0

.control
set num_threads=1
save vhold#branch ref fb

* find the first rising edge of fb and move ref onto it
tran 2p 5n 0 2p
meas tran fb_first when v(fb)=$&half rise=1 from=1.5n
meas tran ref_first when v(ref)=$&half rise=1
setplot const
let delay = tfirst + tran1.fb_first - tran1.ref_first
alterparam tfirst = $&delay

* the bias starts at its operating point, so the second cycle is already settled
* a positive offset is net up charge, which the loop cancels by letting fb lead ref
let t_start = tran1.fb_first + 0.5*tref
let t_stop = tran1.fb_first + 1.5*tref
let t_end = t_stop + 0.2n
let offsets = vector(3)
let phases = vector(3)
let levels = vector(3)
let up_currents = vector(3)
let down_currents = vector(3)
let supply = 2*half
let levels[0] = 0.4
let levels[1] = 0.6
let levels[2] = 0.8
let index = 0
while index < 3
  let level = levels[index]
  alterparam vin = $&level
  reset

  * the pump's own current at this vctrl, each direction on alone
  alter vforce dc = 1
  alter vforce_up dc = $&supply
  alter vforce_upb dc = 0
  alter vforce_dn dc = 0
  alter vforce_dnb dc = $&supply
  op
  let up_currents[index] = i(vhold)
  alter vforce_up dc = 0
  alter vforce_upb dc = $&supply
  alter vforce_dn dc = $&supply
  alter vforce_dnb dc = 0
  op
  let down_currents[index] = -i(vhold)
  alter vforce dc = 0

  * a largest step of 2 ps keeps each offset within 0.2 ps of a 1 ps run
  tran 1p $&t_end 0 2p
  let charge = 0
  let ref_edge = 0
  let fb_edge = 0
  meas tran charge integ vhold#branch from=$&t_start to=$&t_stop
  meas tran ref_edge when v(ref)=$&half rise=1 from=$&t_start
  meas tran fb_edge when v(fb)=$&half rise=1 from=$&t_start
  if charge = 0
    echo "error: no charge integral at vctrl = $&level"
    let offsets[index] = 1e6
  else
    let offsets[index] = charge / ((up_currents[index] + down_currents[index]) / 2) * 1e12
  end
  let phases[index] = (fb_edge - ref_edge) * 1e12
  let index = index + 1
end

let worst = 0
let worst_phase = 0
let index = 0
while index < 3
  if abs(offsets[index]) > abs(worst)
    let worst = offsets[index]
  end
  if abs(phases[index]) > abs(worst_phase)
    let worst_phase = phases[index]
  end
  let index = index + 1
end

let offset_ps = worst
let offset_0v40_ps = offsets[0]
let offset_0v60_ps = offsets[1]
let offset_0v80_ps = offsets[2]
let phase_error_ps = worst_phase
echo "offset_ps = $&offset_ps"
echo "offset_0v40_ps = $&offset_0v40_ps"
echo "offset_0v60_ps = $&offset_0v60_ps"
echo "offset_0v80_ps = $&offset_0v80_ps"
echo "phase_error_ps = $&phase_error_ps"
let currents = (up_currents + down_currents) / 2 * 1e6
let icp_0v40_ua = currents[0]
let icp_0v60_ua = currents[1]
let icp_0v80_ua = currents[2]
echo "icp_0v40_ua = $&icp_0v40_ua"
echo "icp_0v60_ua = $&icp_0v60_ua"
echo "icp_0v80_ua = $&icp_0v80_ua"
.endc

.end
