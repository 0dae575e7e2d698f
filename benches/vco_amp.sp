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
xamp vctrl sense gate drive nbias vdd vss vco_amp_split
cload clk_out vss 50f
cw_vctrl vctrl vss 20f
cw_drive drive vss 4f
cw_sense sense vss 4f

* the loop broken at the gates of the inverting input pair, which the main loop and the
* Miller loop share; benches/vco_amp.py drives vinj and iinj in turn
vinj gate sense dc 0 ac 0
iinj 0 sense dc 0 ac 0

.end
