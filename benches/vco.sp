vco tuning curve with the divider and the clk_out load

.param band = 0
.param ftarget = {1e9*(1 + 0.25*band)}

.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0
vsense vdd vdd_vco 0

* bias from the pump's diode group
ibias vdd nbias dc 10u
rbias vdd nbias 1meg
xmn_bias1 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias2 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias3 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias4 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias5 nbias nbias vss vss sg13_lv_nmos w=10u l=8u

* controls
vctrl vctrl 0 dc {vdd}
vband band_src 0 {band*vdd}
rband band_src band 200
venable enable_src 0 pwl(0 0 0.2n 0 0.28n {vdd})
renable enable_src enable 200

xvco vctrl band enable nbias clk_out tap vdd_vco vss vco
xdiv tap enable fb early late vdd vss divider
cload clk_out vss 50f

.control
set num_threads=1
save clk_out vdd band vsense#branch

* sweep down from vdd, each run long enough for the period seen above it
let points = vector(9)
let points[1] = 0.9
let points[2] = 0.8
let points[3] = 0.7
let points[4] = 0.6
let points[5] = 0.5
let points[6] = 0.4
let points[7] = 0.3
let points[8] = 0
let freqs = vector(9)
let tstop = 6e-9
let index = 0
while index < 9
  if index > 0
    let value = points[index]
    alter vctrl dc = $&value
  end
  tran 2p $&tstop 0 5p
  if index = 0
    let points[0] = v(vdd)[0]
    let half = v(vdd)[0]/2
    let ftarget = 1e9*(1 + 0.25*(v(band)[0] > half))
  end
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_out)=$&half rise=3
  meas tran edge_b when v(clk_out)=$&half rise=6
  let freqs[index] = 3/(edge_b - edge_a)
  let tstop = 0.4e-9 + 7/(0.55*freqs[index])
  let index = index + 1
end

* bracket the target and interpolate
let upper = 0
let index = 1
while index < 9
  if freqs[index] < ftarget
    if upper = 0
      let upper = index - 1
    end
  end
  let index = index + 1
end
let lower = upper + 1
let guess = points[lower] + (ftarget - freqs[lower])*(points[upper] - points[lower])/(freqs[upper] - freqs[lower])

* slope from two runs either side of the guess
let offsets = vector(2)
let offsets[0] = -0.02
let offsets[1] = 0.02
let near_f = vector(2)
let near_i = vector(2)
let index = 0
while index < 2
  let value = guess + offsets[index]
  alter vctrl dc = $&value
  let tstop = 0.4e-9 + 7/(0.8*ftarget)
  tran 2p $&tstop 0 5p
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_out)=$&half rise=3
  meas tran edge_b when v(clk_out)=$&half rise=6
  meas tran supply avg vsense#branch from=$&edge_a to=$&edge_b
  let near_f[index] = 3/(edge_b - edge_a)
  let near_i[index] = supply
  let index = index + 1
end
let slope = (near_f[1] - near_f[0])/0.04
let vctrl_target_v = guess - 0.02 + (ftarget - near_f[0])/slope
let kvco_ghz_per_v = slope/1e9
let floor_ghz = freqs[8]/1e9
let top_ghz = freqs[0]/1e9
let vco_current_ua = 1e6*(near_i[0] + (near_i[1] - near_i[0])*(ftarget - near_f[0])/(near_f[1] - near_f[0]))
let sweep_ghz = freqs/1e9
print points sweep_ghz
echo "vctrl_target_v = $&vctrl_target_v"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "floor_ghz = $&floor_ghz"
echo "top_ghz = $&top_ghz"
echo "vco_current_ua = $&vco_current_ua"
.endc

.end
