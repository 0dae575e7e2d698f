pfd pulse widths, gain near zero phase and skew

.param band = 0
.param phase = 0
.param tref = 8n
.param tfirst = 2n

.include $ROOT/circuits/pfd.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* reference and feedback, fb lags ref by phase
vref ref_src 0 pulse(0 {vdd} {tfirst} 80p 80p {tref/2-80p} {tref})
rref ref_src ref 200
vfb fb_src 0 pulse(0 {vdd} {tfirst+phase} 80p 80p {tref/2-80p} {tref})
rfb fb_src fb 200
venable enable 0 pwl(0 0 1n 0 1.08n {vdd})

xdut ref fb enable up upb dn dnb vdd vss pfd

* two pump switch gates on every output, and the top level's wire to the pump
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f

.control
set num_threads=1
save up upb dn dnb vdd

* each pair steers its current to out from the on-edge of the out switch (upb falling, dn rising)
* to the on-edge of the dummy switch (up falling, dnb rising), and overlaps around both edges
let points = vector(4)
let points[0] = 0
let points[1] = 20e-12
let points[2] = -20e-12
let points[3] = 10e-12
let widths = vector(8)
let overlaps = vector(4)
let index = 0
while index < 4
  let shift = points[index]
  alterparam phase = $&shift
  reset
  tran 1p 29n 0 2p
  let half = v(vdd)[0]/2
  let up_on = 0
  let up_off = 0
  let up_late_on = 0
  let up_late_off = 0
  let dn_on = 0
  let dn_off = 0
  let dn_late_on = 0
  let dn_late_off = 0
  meas tran up_on when v(upb)=$&half fall=3
  meas tran up_late_on when v(up)=$&half rise=3
  meas tran up_off when v(up)=$&half fall=3
  meas tran up_late_off when v(upb)=$&half rise=3
  meas tran dn_on when v(dn)=$&half rise=3
  meas tran dn_late_on when v(dnb)=$&half fall=3
  meas tran dn_off when v(dnb)=$&half rise=3
  meas tran dn_late_off when v(dn)=$&half fall=3
  let widths[2*index] = up_off - up_on
  let widths[2*index+1] = dn_off - dn_on
  if index = 0
    let overlaps[0] = up_late_on - up_on
    let overlaps[1] = up_late_off - up_off
    let overlaps[2] = dn_late_on - dn_on
    let overlaps[3] = dn_late_off - dn_off
  end
  let index = index + 1
end

let up_width_ps = widths[0]*1e12
let dn_width_ps = widths[1]*1e12
let skew_ps = (widths[0] - widths[1])*1e12
let gain_plus20_ps = (widths[2] - widths[3])*1e12
let gain_minus20_ps = (widths[4] - widths[5])*1e12
let gain_plus10_ps = (widths[6] - widths[7])*1e12
let up_overlap_on_ps = overlaps[0]*1e12
let up_overlap_off_ps = overlaps[1]*1e12
let dn_overlap_on_ps = overlaps[2]*1e12
let dn_overlap_off_ps = overlaps[3]*1e12
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "skew_ps = $&skew_ps"
echo "gain_plus20_ps = $&gain_plus20_ps"
echo "gain_minus20_ps = $&gain_minus20_ps"
echo "gain_plus10_ps = $&gain_plus10_ps"
echo "up_overlap_on_ps = $&up_overlap_on_ps"
echo "up_overlap_off_ps = $&up_overlap_off_ps"
echo "dn_overlap_on_ps = $&dn_overlap_on_ps"
echo "dn_overlap_off_ps = $&dn_overlap_off_ps"
.endc

.end
