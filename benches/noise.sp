vco delay stage noise and phase noise estimate

.param band = 0
.param ibias_ua = 10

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
venable_b enable_b 0 0

* whole vco, to find vctrl at the target
vctrl vctrl 0 dc 0.5
xvco drive sense band enable nbias clk_out tap vdd vdd vss vco
xamp vctrl sense drive nbias vdd vss vco_amp
cload clk_out vss 50f
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(xvco.ring4)={vdd} v(xvco.ring5)=0

* starving mirror at that vctrl
vctrl_stage vctrl_stage 0 dc 0.5
xamp_stage vctrl_stage sense_stage drive_stage nbias vdd vss vco_amp
xbias drive_stage sense_stage band enable enable_b nbias pgate ngate pband nband vdd vdd vss vco_bias

* stage under test, input at mid-rail, output held by a source
vin in 0 dc {vdd/2} ac 1
xstage in out vss load pgate ngate pband nband vdd vss vco_stage
vout out 0 dc {vdd/2}
hsense sense_out 0 vout 1

* rppd on its own, to check that it makes noise
vcheck check_in 0 dc 0 ac 1
xr_check check_in check vss rppd w=0.5u l=7.5u b=0
ccheck check 0 1p

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and outlast every tran
let points = vector(4)
let freqs = vector(4)
let points[0] = 0.5
let points[1] = 0.65
let f0 = 1e9
let half = 0
let value = 0
let edge_a = 0
let edge_b = 0
let found = 1
let vctrl_target_v = 0
let current_density = 0
let starve_current = 0
let r_check = 260*7.5/0.506 + 2*35e-6/0.5e-6

* secant search for the target, two runs then two steps
let index = 0
while index < 4
  if index > 1
    let points[index] = points[index-1] + (f0 - freqs[index-1])*(points[index-1] - points[index-2])/(freqs[index-1] - freqs[index-2])
  end
  let value = points[index]
  alter vctrl dc = $&value
  tran 2p 8n 0 5p
  if index = 0
    let half = v(vdd)[0]/2
    if v(band)[0] > half
      let f0 = 1.25e9
    end
  end
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_out)=$&half rise=3
  meas tran edge_b when v(clk_out)=$&half rise=6
  let freqs[index] = 0
  if edge_b > edge_a
    let freqs[index] = 3/(edge_b - edge_a)
  else
    let found = 0
    let index = 4
  end
  let index = index + 1
end

if found > 0
  let vctrl_target_v = points[3] + (f0 - freqs[3])*(points[3] - points[2])/(freqs[3] - freqs[2])
  echo "noise_vctrl_v = $&vctrl_target_v"
  alter vctrl_stage dc = $&vctrl_target_v
  op

  * rppd thermal noise against 4kTR at 1 MHz, 27 C and the typical sheet resistance
  * the spectrum is the plot made just before the integrated one, whatever their numbers
  noise v(check) vcheck dec 10 1e5 1e7
  setplot previous
  let check_density = onoise_spectrum[10]^2
  let rppd_noise_ratio = check_density/(4*1.380649e-23*(273.15 + 27)*r_check)
  echo "rppd_noise_ratio = $&rppd_noise_ratio"

  * current noise of the stage in mid transition, a 1 ohm transresistance
  noise v(sense_out) vin dec 10 1e5 1e7
  setplot previous
  let current_density = onoise_spectrum[10]^2

  * starving current with the input low, so that only the pmos side conducts
  alter vin dc = 0
  op
  let starve_current = abs(i(vout))
  let starve_current_ua = starve_current*1e6
  echo "starve_current_ua = $&starve_current_ua"

  * Estimate, not a simulation of the oscillator. Each edge integrates the stage
  * current noise S_i for one stage delay td = 1/(2 N f0), so the period variance is
  * N S_i td / I^2 and L(df) = f0^2 S_i / (2 I^2 df^2). S_i at 1 MHz includes flicker
  * and the mirror noise, which all stages share and which enters the same way.
  let offset = 1e6
  let phase_noise = f0^2*current_density/(2*starve_current^2*offset^2)
  let phase_noise_dbc_hz = 10*log10(phase_noise)
  echo "phase_noise_dbc_hz = $&phase_noise_dbc_hz"
else
  echo "noise: no clk_out edges in the target search"
end
.endc

.end
