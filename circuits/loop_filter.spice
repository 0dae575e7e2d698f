.subckt loop_filter vctrl enable vdd vss

* zero
xr vctrl integ vss rppd w=1u l=17.2u b=0     ; 4.5k at 257 ohm/sq plus contacts

* integrating capacitor, 28 pF in four plates at the model's 75 um limit
xc1a integ vss cap_cmim w=68.4u l=68.4u
xc1b integ vss cap_cmim w=68.4u l=68.4u
xc1c integ vss cap_cmim w=68.4u l=68.4u
xc1d integ vss cap_cmim w=68.4u l=68.4u

* ripple capacitor, c1/c2 = 30
xc2 vctrl vss cap_cmim w=24.9u l=24.9u

* discharge while enable is low
xmp_inv enable_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_inv enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_dv vctrl enable_b vss vss sg13_lv_nmos w=1u l=0.5u    ; long l keeps off-leakage far below the pump current
xmn_di integ enable_b vss vss sg13_lv_nmos w=2u l=0.5u    ; 28 pF to 0 in well under 1 us

.ends loop_filter
