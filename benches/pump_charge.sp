net pump charge a reference cycle with ref and fb in phase

.param band = 0
.param vin = 0.6
.param tref = {8n / (1 + 0.25*band)}
.param tfirst = 2n
.param icp = {25u - 5u*band}
.csparam tref = {tref}
.csparam tfirst = {tfirst}
.csparam icp = {icp}

.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/pump_buffer.spice
.include $ROOT/circuits/loop_filter.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bias and band
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias ibias 10u
rbias vdd_bias ibias 1meg
vband band 0 {band*vdd}

* reference and feedback in phase
vref ref_src 0 pulse(0 {vdd} {tfirst} 80p 80p {tref/2-80p} {tref})
rref ref_src ref 200
vfb fb_src 0 pulse(0 {vdd} {tfirst} 80p 80p {tref/2-80p} {tref})
rfb fb_src fb 200
venable enable 0 pwl(0 0 1n 0 1.08n {vdd})

* vctrl held by the bench
vhold vctrl 0 {vin}

xpfd ref fb enable up upb dn dnb vdd vss pfd
xpump up upb dn dnb band ibias nbias vctrl dummy vdd vss charge_pump
xbuffer vctrl dummy dummy nbias vdd vss pump_buffer

* the filter is enabled from the operating point, so c1 starts charged to vctrl and draws no charge in the window
xfilter vctrl vdd vdd vss loop_filter

.control
set num_threads=1
save vhold#branch

* the bias starts at its operating point, so one whole cycle after two is settled
* the reset pulse moves by several ps with the time step, so the step is held at 0.5 ps
* a positive offset is net up charge, which the loop cancels by letting fb lead ref
let t_start = tfirst + 1.5*tref
let t_stop = tfirst + 2.5*tref
let offsets = vector(3)
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.6
let levels[2] = 0.8
let index = 0
while index < 3
  let level = levels[index]
  alterparam vin = $&level
  reset
  tran 0.5p $&t_stop 0 0.5p
  let charge = 0
  meas tran charge integ vhold#branch from=$&t_start to=$&t_stop
  if charge = 0
    echo "error: no charge integral at vctrl = $&level"
    let offsets[index] = 1e6
  else
    let offsets[index] = charge / icp * 1e12
  end
  let index = index + 1
end

let worst = 0
let index = 0
while index < 3
  if abs(offsets[index]) > abs(worst)
    let worst = offsets[index]
  end
  let index = index + 1
end

let offset_ps = worst
let offset_0v40_ps = offsets[0]
let offset_0v60_ps = offsets[1]
let offset_0v80_ps = offsets[2]
echo "offset_ps = $&offset_ps"
echo "offset_0v40_ps = $&offset_0v40_ps"
echo "offset_0v60_ps = $&offset_0v60_ps"
echo "offset_0v80_ps = $&offset_0v80_ps"
.endc

.end
