vco amplifier loop gain with the vco bias as its load

.param band = 0
.param ibias_ua = 10
.param vin = 0.6

.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/vco_amp.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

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

vband band 0 {band*vdd}
venable enable 0 {vdd}
vctrl vctrl 0 dc {vin}

xvco drive sense band enable nbias clk_out tap vdd vdd vss vco
xamp vctrl minus drive nbias vdd vss vco_amp
cload clk_out vss 50f
cw_vctrl vctrl vss 20f
cw_drive drive vss 4f
cw_sense sense vss 4f

* probe in the feedback wire from sense back to the inverting input
vprobe minus sense dc 0 ac 1

.control
set num_threads=1
save minus sense

let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.6
let levels[2] = 0.8
let margins = vector(3)
let unities = vector(3)
let index = 0
while index < 3
  let level = levels[index]
  alterparam vin = $&level
  reset
  ac dec 40 1k 10g
  let loop = -v(sense) / v(minus)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let unity = 0
  meas ac unity when loop_db=0 fall=1
  if unity > 0
    meas ac crossing_deg find loop_deg at=$&unity
    let margins[index] = 180 + crossing_deg
    let unities[index] = unity/1e6
  else
    let margins[index] = 0
  end
  let index = index + 1
end

let phase_margin_deg = vecmin(margins)
let margin_low = margins[0]
let margin_mid = margins[1]
let margin_high = margins[2]
let unity_low = unities[0]
let unity_high = unities[2]
echo "phase_margin_deg = $&phase_margin_deg"
echo "margin_at_0v40_deg = $&margin_low"
echo "margin_at_0v60_deg = $&margin_mid"
echo "margin_at_0v80_deg = $&margin_high"
echo "unity_at_0v40_mhz = $&unity_low"
echo "unity_at_0v80_mhz = $&unity_high"
.endc

.end
