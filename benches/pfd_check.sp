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

* two pump switch gates on every output
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f

.control
set num_threads=1
save up dn vdd
let points = vector(4)
let points[0] = 0
let points[1] = 20e-12
let points[2] = -20e-12
let points[3] = 10e-12
let widths = vector(8)
let index = 0
while index < 4
  let shift = points[index]
  alterparam phase = $&shift
  reset
  tran 1p 29n 0 2p
  let half = v(vdd)[0]/2
  meas tran up_w trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran dn_w trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  let widths[2*index] = up_w
  let widths[2*index+1] = dn_w
  let up_w = 0
  let dn_w = 0
  let index = index + 1
end

let up_width_ps = widths[0]*1e12
let dn_width_ps = widths[1]*1e12
let skew_ps = (widths[0] - widths[1])*1e12
let gain_plus20_ps = (widths[2] - widths[3])*1e12
let gain_minus20_ps = (widths[4] - widths[5])*1e12
let gain_plus10_ps = (widths[6] - widths[7])*1e12
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "skew_ps = $&skew_ps"
echo "gain_plus20_ps = $&gain_plus20_ps"
echo "gain_minus20_ps = $&gain_minus20_ps"
echo "gain_plus10_ps = $&gain_plus10_ps"
.endc

.end
