.subckt vco_stage in out pgate ngate pband nband vdd vss

* pmos starving legs
xmp_leg1 psrc pgate vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2    ; low current density for a small vdsat at 1.08 V, two fingers share one drain to keep psrc small
xmp_leg2 psrc pgate vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
xmp_leg3 psrc pgate vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
xmp_leg4 psrc pgate vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
xmp_band psrc pband vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2

* inverter
xmp_inv out in psrc vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_inv out in nsrc vss sg13_lv_nmos w=1u l=0.13u     ; wide for its body-raised vth, it sees the least gate drive in the stack

* nmos starving legs
xmn_leg1 nsrc ngate vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2    ; same current density as xmn_diode
xmn_leg2 nsrc ngate vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2
xmn_leg3 nsrc ngate vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2
xmn_leg4 nsrc ngate vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2
xmn_band nsrc nband vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2

.ends vco_stage


.subckt vco_bias vctrl band enable enable_b nbias pgate ngate pband nband vdd vss

* band inverter
xmp_bandb band_b band vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_bandb band_b band vss vss sg13_lv_nmos w=0.3u l=0.13u

* vctrl to current
xmn_in pin vctrl degen vss sg13_lv_nmos w=4u l=1u     ; long l for vth near 0.25 V, narrow so that vgs sits near its zero temperature coefficient point
xr_degen degen degen_low vss rppd w=0.5u l=7.5u b=0    ; 4 kohm, light degeneration, see below
xmn_en_in degen_low enable vss vss sg13_lv_nmos w=4u l=0.13u     ; below the resistor, so its drop stays a few mV

* floor current from nbias
xmn_floor1 pin nbias floor_low vss sg13_lv_nmos w=10u l=8u    ; 2 uA each, about 20% of the current at target
xmn_floor2 pin nbias floor_low vss sg13_lv_nmos w=10u l=8u
xmn_floor3 pin nbias floor_low vss sg13_lv_nmos w=10u l=8u
xmn_en_floor floor_low enable vss vss sg13_lv_nmos w=2u l=0.13u

* input diode and its copies
* Every copy whose drain voltage follows vdd is 1 um long. At minimum length the
* pgate current rose by 20% from 1.08 to 1.32 V and moved vctrl at target with it.
xmp_in_diode pin pin vdd vdd sg13_lv_pmos w=24u l=1u ng=8    ; wide for low vsg, xmn_in keeps its vds up to vctrl = 0.8 V at 1.08 V
xmp_in_copy ngate pin vdd vdd sg13_lv_pmos w=28u l=1u ng=4    ; ratio 1.17 sets the current scale
xmp_in_copy2 nmirror pin vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xmn_mirror nmirror nmirror vss vss sg13_lv_nmos w=4.8u l=1u
xmn_copy pgate nmirror vss vss sg13_lv_nmos w=4.8u l=1u

* diodes at the leg current density
* The legs run at a low current density, so that they stay in saturation and leave
* the inverter gate drive at 1.08 V. Narrow dense legs lost that headroom and the
* curve flattened above 0.7 V at slow corners. Some compression is left near the top,
* where the inverter starts to limit, and the light degeneration of xmn_in cancels
* it with a current that grows faster than linearly in vctrl. The slope then stays
* within 16% of its mean from 0.40 to 0.80 V.
xmn_diode ngate ngate vss vss sg13_lv_nmos w=2.2u l=0.13u
xmp_diode pgate pgate vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* enable off
xmp_off_in pin enable vdd vdd sg13_lv_pmos w=1u l=0.13u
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


.subckt vco vctrl band enable nbias clk_out tap vdd vss

* enable inverter
xmp_enb enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_enb enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias and ring stop
xbias vctrl band enable enable_b nbias pgate ngate pband nband vdd vss vco_bias
xmn_stop ring1 enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* ring
xstage1 ring5 ring1 pgate ngate pband nband vdd vss vco_stage
xstage2 ring1 ring2 pgate ngate pband nband vdd vss vco_stage
xstage3 ring2 ring3 pgate ngate pband nband vdd vss vco_stage
xstage4 ring3 ring4 pgate ngate pband nband vdd vss vco_stage
xstage5 ring4 ring5 pgate ngate pband nband vdd vss vco_stage

* output buffer
xmp_buf1 buf1 ring5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_buf1 buf1 ring5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_buf2 buf2 buf1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_buf2 buf2 buf1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp_buf3 tap buf2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn_buf3 tap buf2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp_buf4 clk_out tap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmn_buf4 clk_out tap vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* wire-load estimates
c_pgate pgate vss 3f
c_ngate ngate vss 3f
c_tap tap vss 3f
c_clk clk_out vss 7f

.ends vco
