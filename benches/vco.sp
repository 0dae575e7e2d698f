vco tuning curve with the divider and the clk_out load

.param band = 0

.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* vco supply current
vsense vdd vdd_vco 0

* bias from the pump's diode group
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias nbias 10u
rbias vdd_bias nbias 1meg
xmn_bias1 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias2 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias3 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias4 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias5 nbias nbias vss vss sg13_lv_nmos w=10u l=8u

* controls
vctrl vctrl 0 dc {vdd}
vband band_src 0 {band*vdd}
rband band_src band 200
venable enable_src 0 {vdd}
renable enable_src enable 200

xvco vctrl band enable nbias clk_out tap vdd_vco vss vco
xdiv tap enable fb early late vdd vss divider
cload clk_out vss 50f

* ring and divider from a known state, as in the loop bench
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(xvco.ring4)={vdd} v(xvco.ring5)=0
.ic v(xdiv.q0)=0 v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0

.control
set num_threads=1
save clk_out vdd band vsense#branch

* vectors made before the first analysis live in the const plot and outlast every tran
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
let near_f = vector(2)
let near_i = vector(2)
let half = 0
let ftarget = 1e9
let length = 6e-9
let value = 0
let upper = 0
let guess = 0
let edge_a = 0
let edge_b = 0
let supply = 0
let measured = 0

* sweep down from vdd, each run sized from the period of the one above it
let index = 0
while index < 9
  if index > 0
    let value = points[index]
    alter vctrl dc = $&value
  end
  tran 2p $&length 0 5p
  let half = v(vdd)[0]/2
  if index = 0
    let points[0] = v(vdd)[0]
    if v(band)[0] > half
      let ftarget = 1.25e9
    end
  end
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_out)=$&half rise=3
  meas tran edge_b when v(clk_out)=$&half rise=6
  let freqs[index] = 0
  let length = 40e-9
  if edge_b > edge_a
    let freqs[index] = 3/(edge_b - edge_a)
    let length = 0.4e-9 + 7/(0.45*freqs[index])
  end
  let index = index + 1
end

let floor_ghz = freqs[8]/1e9
let top_ghz = freqs[0]/1e9
let sweep_ghz = freqs/1e9
print points sweep_ghz
echo "floor_ghz = $&floor_ghz"
echo "top_ghz = $&top_ghz"

* no target figures outside the swept range, so the row fails as missing
let reached = 1
if freqs[0] < ftarget
  let reached = 0
  echo "vctrl_target: not reached, top_ghz = $&top_ghz"
end
if freqs[8] > ftarget
  let reached = 0
  echo "vctrl_target: not reached, floor_ghz = $&floor_ghz"
end

* bracket the target
if reached > 0
  let measured = 1
  let index = 8
  while index > 0
    if freqs[index] < ftarget
      let upper = index - 1
    end
    let index = index - 1
  end
  let guess = points[upper+1] + (ftarget - freqs[upper+1])*(points[upper] - points[upper+1])/(freqs[upper] - freqs[upper+1])

  * slope and supply current from runs 20 mV either side
  let length = 0.4e-9 + 7/(0.8*ftarget)
  let index = 0
  while index < 2
    let value = guess + 0.04*index - 0.02
    alter vctrl dc = $&value
    tran 2p $&length 0 5p
    let edge_a = 0
    let edge_b = 0
    meas tran edge_a when v(clk_out)=$&half rise=3
    meas tran edge_b when v(clk_out)=$&half rise=6
    if edge_b > edge_a
      meas tran supply avg vsense#branch from=$&edge_a to=$&edge_b
      let near_f[index] = 3/(edge_b - edge_a)
      let near_i[index] = supply
    else
      let measured = 0
      echo "vctrl_target: no clk_out edges at vctrl = $&value"
    end
    let index = index + 1
  end
end

* no figures from a failed slope run, so the row fails as missing
if measured > 0
  let slope = (near_f[1] - near_f[0])/0.04
  let fraction = (ftarget - near_f[0])/(near_f[1] - near_f[0])
  let vctrl_target_v = guess - 0.02 + 0.04*fraction
  let kvco_ghz_per_v = slope/1e9
  let vco_current_ua = 1e6*(near_i[0] + fraction*(near_i[1] - near_i[0]))
  echo "vctrl_target_v = $&vctrl_target_v"
  echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
  echo "vco_current_ua = $&vco_current_ua"
end
.endc

.end
