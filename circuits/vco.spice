.subckt vco_stage in out pgate ngate pband nband vdd vss

* pmos starving legs
xmp_leg1 psrc pgate vdd vdd sg13_lv_pmos w={plegw} l={plegl} ng=2
xmp_leg2 psrc pgate vdd vdd sg13_lv_pmos w={plegw} l={plegl} ng=2
xmp_leg3 psrc pgate vdd vdd sg13_lv_pmos w={plegw} l={plegl} ng=2
xmp_leg4 psrc pgate vdd vdd sg13_lv_pmos w={plegw} l={plegl} ng=2
xmp_band psrc pband vdd vdd sg13_lv_pmos w={plegw} l={plegl} ng=2

* inverter
xmp_inv out in psrc vdd sg13_lv_pmos w={pinvw} l=0.13u
xmn_inv out in nsrc vss sg13_lv_nmos w={ninvw} l=0.13u

* nmos starving legs
xmn_leg1 nsrc ngate vss vss sg13_lv_nmos w={nlegw} l={nlegl} ng=2
xmn_leg2 nsrc ngate vss vss sg13_lv_nmos w={nlegw} l={nlegl} ng=2
xmn_leg3 nsrc ngate vss vss sg13_lv_nmos w={nlegw} l={nlegl} ng=2
xmn_leg4 nsrc ngate vss vss sg13_lv_nmos w={nlegw} l={nlegl} ng=2
xmn_band nsrc nband vss vss sg13_lv_nmos w={nlegw} l={nlegl} ng=2

.ends vco_stage


.subckt vco vctrl band enable nbias clk_out tap vdd vss

* control inverters
xmp_enb enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_enb enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_bandb band_b band vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_bandb band_b band vss vss sg13_lv_nmos w=0.3u l=0.13u

* vctrl to current
xmn_in pgate vctrl degen vss sg13_lv_nmos w={win} l={lin} ng=4
xr_degen degen degen_low vss rppd w={rw} l={rl} b=0
xmn_en_in degen_low enable vss vss sg13_lv_nmos w=4u l=0.13u

* floor current from nbias
xmn_floor1 pgate nbias floor_low vss sg13_lv_nmos w=10u l=8u
xmn_floor2 pgate nbias floor_low vss sg13_lv_nmos w=10u l=8u
xmn_en_floor floor_low enable vss vss sg13_lv_nmos w=2u l=0.13u

* pmos diode and copy into the nmos diode
xmp_diode pgate pgate vdd vdd sg13_lv_pmos w={pdiodew} l={plegl} ng=4
xmp_copy ngate pgate vdd vdd sg13_lv_pmos w={pdiodew} l={plegl} ng=4
xmn_diode ngate ngate vss vss sg13_lv_nmos w={ndiodew} l={nlegl} ng=4

* enable off
xmp_off_p pgate enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_off_n ngate enable_b vss vss sg13_lv_nmos w=1u l=0.13u
xmn_stop ring1 enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* band leg gates
xmn_tg_p pband band pgate vss sg13_lv_nmos w=0.5u l=0.13u
xmp_tg_p pband band_b pgate vdd sg13_lv_pmos w=1u l=0.13u
xmp_off_pband pband band vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_tg_n nband band ngate vss sg13_lv_nmos w=0.5u l=0.13u
xmp_tg_n nband band_b ngate vdd sg13_lv_pmos w=1u l=0.13u
xmn_off_nband nband band_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* ring
xstage1 ring5 ring1 pgate ngate pband nband vdd vss vco_stage
xstage2 ring1 ring2 pgate ngate pband nband vdd vss vco_stage
xstage3 ring2 ring3 pgate ngate pband nband vdd vss vco_stage
xstage4 ring3 ring4 pgate ngate pband nband vdd vss vco_stage
xstage5 ring4 ring5 pgate ngate pband nband vdd vss vco_stage

* output buffer
xmp_buf1 buf1 ring5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_buf1 buf1 ring5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_buf2 buf2 buf1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn_buf2 buf2 buf1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp_buf3 tap buf2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn_buf3 tap buf2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_buf4 clk_out tap vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmn_buf4 clk_out tap vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* wire-load estimates
xc_pgate pgate vss cap_cmim w=1.2u l=1.2u
xc_ngate ngate vss cap_cmim w=1.2u l=1.2u
xc_tap tap vss cap_cmim w=1.2u l=1.2u
xc_clk clk_out vss cap_cmim w=2u l=2u

.ends vco
