vco tuning curve with the divider and the clk_out load

.param band = 0
.param ibias_ua = 10
* 1 runs the whole tuning curve, 0 only the runs that find the target
.param curve = 1
.csparam curve = {curve}

.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/vco_amp.spice
.include $ROOT/circuits/divider.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* vco supply current, amplifier included
vsense vdd vdd_vco 0

* bias from the pump's diode group
* 10 uA with 1 Mohm to vdd, as from the SoC's pmos source
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias nbias {ibias_ua*1e-6}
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

xvco drive sense band enable nbias clk_out tap vdd vdd_vco vss vco
xamp vctrl sense drive nbias vdd_vco vss vco_amp
xdiv tap enable fb early late vdd vss divider
cload clk_out vss 50f

* the top level's wire loads
cw_vctrl vctrl vss 20f
cw_nbias nbias vss 15f
cw_drive drive vss 4f
cw_sense sense vss 4f
cw_tap tap vss 6f
cw_fb fb vss 12f

* ring and divider from a known state, as in the loop bench
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(xvco.ring4)={vdd} v(xvco.ring5)=0
.ic v(xdiv.q0)=0 v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0

* a relative tolerance of 1e-3 in place of the configuration's 1e-4 keeps vctrl at target within
* 0.7 mV and the top within 1.1% of a 1e-4 run at tt, ss_hot and ff_hot, for a quarter less CPU
.option reltol=1e-3

.control
set num_threads=1
save clk_out fb vdd band vsense#branch

* vectors made before the first analysis live in the const plot and outlast every tran
* runs: vdd, 0, then 0.40, 0.60 and 0.80 V for the slope, then 20 mV either side of the target
let points = vector(7)
let points[1] = 0
let points[2] = 0.4
let points[3] = 0.6
let points[4] = 0.8
let freqs = vector(7)
let currents = vector(7)
let half = 0
let ftarget = 1e9
let value = 0
let edge_a = 0
let edge_b = 0
let supply = 0
let measured = 1
let guess = 0
let index = 0
let rises = 0
let fb_rises = 0
let top_fb_ghz = 0

* the top run is long enough for two fb periods at 1.6 GHz
let span = 14e-9
if curve < 0.5
  let index = 3
  let span = 0.4e-9 + 7/(0.45*ftarget)
end

while index < 7
  if index = 5
    * target from the two slope runs that bracket it, or from the nearer pair outside
    let guess = points[3] + (ftarget - freqs[3])*(points[4] - points[3])/(freqs[4] - freqs[3])
    if ftarget < freqs[3]
      if curve > 0.5
        let guess = points[2] + (ftarget - freqs[2])*(points[3] - points[2])/(freqs[3] - freqs[2])
      end
    end
    let points[5] = guess - 0.02
    let points[6] = guess + 0.02
    let span = 0.4e-9 + 7/(0.8*ftarget)
  end
  if index > 0
    let value = points[index]
    alter vctrl dc = $&value
  end
  * a largest step of 10 ps keeps vctrl at target within 2 mV of a 5 ps run
  tran 2p $&span 0 10p
  if half = 0
    let half = v(vdd)[0]/2
    let points[0] = v(vdd)[0]
    if v(band)[0] > half
      let ftarget = 1.25e9
    end
  end
  * a slope run below 0.45 of the target has too few edges in its length:
  * run it again for seven periods of the floor, the slowest the ring can be
  let above = v(clk_out) gt half
  let samples = length(above)
  let rises = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5)*(samples - 1)

  * a ring that runs while the chain or the divider stops still gives its figures
  if index = 0
    let above = v(fb) gt half
    let fb_rises = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5)*(samples - 1)
    if rises < 0.5
      echo "vco: no clk_out edges at vctrl = vdd"
    end
    if fb_rises < 0.5
      echo "vco: no fb edges at vctrl = vdd"
    end
    if fb_rises > 1.5
      meas tran edge_a when v(fb)=$&half rise=1
      meas tran edge_b when v(fb)=$&half rise=2
      let top_fb_ghz = 8e-9/(edge_b - edge_a)
    end
  end
  if rises < 6
    if index > 1
      if index < 5
        if freqs[1] > 0
          let span = 0.4e-9 + 7/freqs[1]
          tran 2p $&span 0 10p
          let above = v(clk_out) gt half
          let samples = length(above)
          let rises = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5)*(samples - 1)
        end
      end
    end
  end
  let edge_a = 0
  let edge_b = 0
  let freqs[index] = 0
  let currents[index] = 0
  if rises > 5.5
    meas tran edge_a when v(clk_out)=$&half rise=3
    meas tran edge_b when v(clk_out)=$&half rise=6
  end
  if edge_b > edge_a
    meas tran supply avg vsense#branch from=$&edge_a to=$&edge_b
    let freqs[index] = 3/(edge_b - edge_a)
    let currents[index] = supply
  end
  let span = 0.4e-9 + 7/(0.45*ftarget)
  if index = 0
    let span = 50e-9
  end
  if index = 4
    * no target figures outside the tuning range, so the row fails as missing
    if curve > 0.5
      if freqs[0] > 0
        if freqs[0] < ftarget
          let measured = 0
          echo "vctrl_target: not reached at vdd"
        end
      end
      if freqs[1] > ftarget
        let measured = 0
        echo "vctrl_target: above the target at vctrl = 0"
      end
      if freqs[2] = 0
        let measured = 0
        echo "vctrl_target: no clk_out edges in a slope run"
      end
    end
    if freqs[3]*freqs[4] = 0
      let measured = 0
      echo "vctrl_target: no clk_out edges in a slope run"
    end
  end
  if index > 4
    if freqs[index] = 0
      let measured = 0
      echo "vctrl_target: no clk_out edges near the target"
    end
  end
  let index = index + 1
  if measured = 0
    let index = 7
  end
end

let sweep_ghz = freqs/1e9
let supply_ua = 1e6*currents
print points sweep_ghz supply_ua
if curve > 0.5
  let top_ghz = freqs[0]/1e9
  let floor_ghz = freqs[1]/1e9
  echo "top_ghz = $&top_ghz"
  echo "floor_ghz = $&floor_ghz"
  echo "top_fb_ghz = $&top_fb_ghz"
end

if measured > 0
  if curve > 0.5
    let slope_low = (freqs[3] - freqs[2])/0.2e9
    let slope_high = (freqs[4] - freqs[3])/0.2e9
    let slope_ratio = slope_high/slope_low
    echo "slope_low_ghz_per_v = $&slope_low"
    echo "slope_high_ghz_per_v = $&slope_high"
    echo "slope_ratio = $&slope_ratio"
  end
  let kvco_ghz_per_v = (freqs[6] - freqs[5])/0.04e9
  let fraction = (ftarget - freqs[5])/(freqs[6] - freqs[5])
  let vctrl_target_v = points[5] + 0.04*fraction
  let vco_current_ua = supply_ua[5] + fraction*(supply_ua[6] - supply_ua[5])
  echo "vctrl_target_v = $&vctrl_target_v"
  echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
  echo "vco_current_ua = $&vco_current_ua"
end
.endc

.end
