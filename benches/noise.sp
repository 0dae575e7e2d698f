vco delay stage noise and phase noise estimate

.param band = 0
.param vctrl_bias = {0.519 + 0.029*band}

.include $ROOT/circuits/vco.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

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

* starving mirror near the band 1 target
vctrl vctrl 0 dc {vctrl_bias}
vband band 0 {band*vdd}
venable enable 0 {vdd}
venable_b enable_b 0 0
xbias vctrl band enable enable_b nbias pgate ngate pband nband vdd vss vco_bias

* stage under test, input at mid-rail, output held by a source
vin in 0 dc {vdd/2} ac 1
xstage in out pgate ngate pband nband vdd vss vco_stage
vout out 0 dc {vdd/2}
hsense sense 0 vout 1

* rppd on its own, to check that it makes noise
vcheck check_in 0 dc 0 ac 1
xr_check check_in check vss rppd w=0.5u l=7.5u b=0
ccheck check 0 1p

.control
set num_threads=1
let current_density = 0
let starve_current = 0
let f0 = 1e9
let r_check = 260*7.5/0.506 + 2*35e-6/0.5e-6

op
if v(band) > 0.6
  let f0 = 1.25e9
end

* rppd thermal noise against 4kTR at 1 MHz, 27 C and the typical sheet resistance
noise v(check) vcheck dec 10 1e5 1e7
let check_density = noise1.onoise_spectrum[10]^2
let rppd_noise_ratio = check_density/(4*1.380649e-23*(273.15 + 27)*r_check)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* current noise of the stage in mid transition, a 1 ohm transresistance
noise v(sense) vin dec 10 1e5 1e7
let current_density = noise3.onoise_spectrum[10]^2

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
.endc

.end
