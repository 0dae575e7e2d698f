.subckt vco_stage in out stop load pgate ngate pband nband vdd vss

* pmos starving legs
xmp_leg1 psrc pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2    ; low current density for a small vdsat at 1.08 V, two fingers share one drain to keep psrc small
xmp_leg2 psrc pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xmp_leg3 psrc pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xmp_leg4 psrc pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xmp_band psrc pband vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2

* inverter
xmp_inv out in psrc vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xmn_inv out in nsrc vss sg13_lv_nmos w=2u l=0.13u ng=2     ; wide for its body-raised vth, it sees the least gate drive in the stack

* nmos starving legs
xmn_leg1 nsrc ngate vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2    ; same current density as xmn_diode
xmn_leg2 nsrc ngate vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2
xmn_leg3 nsrc ngate vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2
xmn_leg4 nsrc ngate vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2
xmn_band nsrc nband vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2

* ring stop and buffer input, the same on every node
* The first inverter stays small because every femtofarad on the ring moves vctrl at target.
* It drives only the local second inverter, so its slow edges do not reach the buffer line.
xmn_stop out stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_copy copy out vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; minimum load on the ring node
xmn_copy copy out vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_load load copy vdd vdd sg13_lv_pmos w=1.5u l=0.13u    ; fanout about 3 from the first inverter
xmn_load load copy vss vss sg13_lv_nmos w=0.75u l=0.13u

.ends vco_stage


.subckt vco_bias drive sense band enable enable_b nbias pgate ngate pband nband track vdd vss

* band inverter
xmp_bandb band_b band vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_bandb band_b band vss vss sg13_lv_nmos w=0.3u l=0.13u

* vctrl to current
* vco_amp drives xmp_vi until sense equals vctrl, so xmp_vi carries (vctrl - 0.28 vdd)/14.4k
* with no threshold in it. The 0.28 vdd offset lowers the current as vdd rises, as the ring needs.
xmp_vi sense drive vdd vdd sg13_lv_pmos w=12u l=1u ng=4    ; wide for low vsg, keeps saturation at vctrl = 0.80 V and vdd = 1.08 V
xr_low sense low vss rppd w=0.5u l=38.8u b=0    ; 20.1k
xmn_en_vi low enable vss vss sg13_lv_nmos w=2u l=0.13u    ; below the resistor, so its drop stays a few mV
xr_high1 vdd high vss rppd w=0.5u l=49.8u b=0    ; 51.5k in two, sets the offset at 0.28 vdd
xr_high2 high sense vss rppd w=0.5u l=49.8u b=0
xmp_vi_copy nmirror drive vdd vdd sg13_lv_pmos w=15u l=1u ng=2    ; ratio 1.25 centres vctrl at target in 0.40 to 0.80 V, 1 um long as its drain voltage follows vdd

* floor current from nbias
xmn_floor1 floor nbias floor_low vss sg13_lv_nmos w=10u l=8u    ; 2 uA each
xmn_floor2 floor nbias floor_low vss sg13_lv_nmos w=10u l=8u
xmn_en_floor floor_low enable vss vss sg13_lv_nmos w=2u l=0.13u
xmp_floor floor floor vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmp_floor_copy nmirror floor vdd vdd sg13_lv_pmos w=4.5u l=1u ng=2    ; 3 uA, 10 to 25% of the mirror current at target

* keeper
* Below about 0.3 V of vctrl both sides of vco_amp are off and would leave drive floating.
* Its 0.13 uA puts sense 7 mV above vctrl at tt and 14 mV at ff_hot (extracted cells). The loop
* does not mind, because the offset only shifts vctrl at target, which the loop finds by itself
* and the vctrl_target row measures with the keeper in place.
xmp_keep drive floor vdd vdd sg13_lv_pmos w=0.2u l=1u    ; smallest current that holds drive when the amplifier is off

* expanding mirror
* The ring's frequency grows as about the 0.6 power of its current. The degenerated
* diode makes the copy grow faster than linearly, (1 + rs sqrt(k i))^2 times its input,
* which straightens the tuning curve. Only the difference of two vgs enters, so the
* threshold stays out.
xmn_mirror nmirror nmirror degen vss sg13_lv_nmos w=4.8u l=1u
xr_degen degen vss vss rppd w=0.5u l=5.6u b=0    ; 3 kohm
xmn_copy pgate nmirror vss vss sg13_lv_nmos w=4.8u l=1u
xmn_track track nmirror vss vss sg13_lv_nmos w=0.6u l=1u    ; an eighth of xmn_copy into the pump's diode, so icp follows the current that the ring needs

* diodes at the leg current density
* The legs run at a low current density, so that they stay in saturation and leave
* the inverter gate drive at 1.08 V.
xmp_diode pgate pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xmp_ncopy ngate pgate vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xmn_diode ngate ngate vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2

* enable off
xmp_off_drive drive enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_off_floor floor enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_off_p pgate enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_off_n ngate enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* band leg gates
xmn_tg_p pband band pgate vss sg13_lv_nmos w=0.5u l=0.13u
xmp_tg_p pband band_b pgate vdd sg13_lv_pmos w=1u l=0.13u
xmp_off_pband pband band vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_tg_n nband band ngate vss sg13_lv_nmos w=0.5u l=0.13u
xmp_tg_n nband band_b ngate vdd sg13_lv_pmos w=1u l=0.13u
xmn_off_nband nband band_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends vco_bias


.subckt vco drive sense band enable nbias clk_out tap track vdd vss

* enable inverter
xmp_enb enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_enb enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias
xbias drive sense band enable enable_b nbias pgate ngate pband nband track vdd vss vco_bias

* ring
* enable_b stops the ring at ring1, and stage 5 drives the output buffer; the other
* stops and buffer inputs are dummies
xstage1 ring5 ring1 enable_b load1 pgate ngate pband nband vdd vss vco_stage
xstage2 ring1 ring2 vss load2 pgate ngate pband nband vdd vss vco_stage
xstage3 ring2 ring3 vss load3 pgate ngate pband nband vdd vss vco_stage
xstage4 ring3 ring4 vss load4 pgate ngate pband nband vdd vss vco_stage
xstage5 ring4 ring5 vss buf1 pgate ngate pband nband vdd vss vco_stage

* output buffer
xmp_buf2 buf2 buf1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    ; fanout about 4 on buf1 with its wire
xmn_buf2 buf2 buf1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2    ; ratio 1.67 centres clk_out's duty cycle at the slow corners
xmp_buf3 tap buf2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; drives the clk_out driver and the divider
xmn_buf3 tap buf2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp_buf4 clk_out tap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmn_buf4 clk_out tap vss vss sg13_lv_nmos w=6u l=0.13u ng=4

.ends vco
