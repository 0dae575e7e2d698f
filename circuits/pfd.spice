.subckt pfd ref fb enable up upb dn dnb vdd vss

* ref flip-flop: clock inverter
xmp_ur ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_ur ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u

* ref flip-flop: master, armed while ref is low
xmn_um1 up_m ref_b up_ma vss sg13_lv_nmos w=0.5u l=0.13u
xmn_um2 up_ma rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_um up_m rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_umq up_mq up_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_umq up_mq up_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_umk up_m up_mq vdd vdd sg13_lv_pmos w=0.15u l=0.5u    ; weak keeper, overridden by arm and reset
xmn_umk up_m up_mq vss vss sg13_lv_nmos w=0.15u l=0.5u

* ref flip-flop: slave, set on the rising edge of ref
xmp_us1 up_sp ref_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_us2 up_s up_m up_sp vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_us up_s rst vss vss sg13_lv_nmos w=1u l=0.13u
xmp_ua up_a up_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_ua up_a up_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_usk up_s up_a vdd vdd sg13_lv_pmos w=0.15u l=0.5u     ; weak keeper
xmn_usk up_s up_a vss vss sg13_lv_nmos w=0.15u l=0.5u

* ref flip-flop: complementary drivers
* the always-on pass gate stands in for the inverter delay of up_a
xmn_ut up_s vdd up_t vss sg13_lv_nmos w=0.5u l=0.13u
xmp_ut up_s vss up_t vdd sg13_lv_pmos w=1u l=0.13u
xmp_ux1 up_t up_a vdd vdd sg13_lv_pmos w=0.4u l=0.13u     ; cross-coupled pair aligns up and upb
xmn_ux1 up_t up_a vss vss sg13_lv_nmos w=0.2u l=0.13u
xmp_ux2 up_a up_t vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmn_ux2 up_a up_t vss vss sg13_lv_nmos w=0.2u l=0.13u
xmp_uo up up_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uo up up_a vss vss sg13_lv_nmos w=1u l=0.13u
xmp_uob upb up_t vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uob upb up_t vss vss sg13_lv_nmos w=1u l=0.13u

* fb flip-flop: clock inverter
xmp_dr fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_dr fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u

* fb flip-flop: master
xmn_dm1 dn_m fb_b dn_ma vss sg13_lv_nmos w=0.5u l=0.13u
xmn_dm2 dn_ma rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_dm dn_m rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_dmq dn_mq dn_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_dmq dn_mq dn_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_dmk dn_m dn_mq vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmn_dmk dn_m dn_mq vss vss sg13_lv_nmos w=0.15u l=0.5u

* fb flip-flop: slave
xmp_ds1 dn_sp fb_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_ds2 dn_s dn_m dn_sp vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_ds dn_s rst vss vss sg13_lv_nmos w=1u l=0.13u
xmp_da dn_a dn_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_da dn_a dn_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_dsk dn_s dn_a vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmn_dsk dn_s dn_a vss vss sg13_lv_nmos w=0.15u l=0.5u

* fb flip-flop: complementary drivers
xmn_dt dn_s vdd dn_t vss sg13_lv_nmos w=0.5u l=0.13u
xmp_dt dn_s vss dn_t vdd sg13_lv_pmos w=1u l=0.13u
xmp_dx1 dn_t dn_a vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmn_dx1 dn_t dn_a vss vss sg13_lv_nmos w=0.2u l=0.13u
xmp_dx2 dn_a dn_t vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmn_dx2 dn_a dn_t vss vss sg13_lv_nmos w=0.2u l=0.13u
xmp_do dn dn_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_do dn dn_a vss vss sg13_lv_nmos w=1u l=0.13u
xmp_dob dnb dn_t vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_dob dnb dn_t vss vss sg13_lv_nmos w=1u l=0.13u

* clear when up and dn are both high, or while enable is low
xmp_b1 both_b up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_b2 both_b dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_b1 both_b up both_n vss sg13_lv_nmos w=0.5u l=0.13u
xmn_b2 both_n dn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_c1 clear both_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_c2 clear enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_c1 clear both_b clear_n vss sg13_lv_nmos w=0.5u l=0.13u
xmn_c2 clear_n enable vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset delay
xmp_d1 clear_d1 clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_d1 clear_d1 clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_d2 clear_d2 clear_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_d2 clear_d2 clear_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_rb rstb clear_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_rb rstb clear_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_r rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_r rst rstb vss vss sg13_lv_nmos w=1u l=0.13u

* wire-load estimates
xc_ur ref_b vss cap_cmim w=1.14u l=1.14u
xc_um up_m vss cap_cmim w=1.14u l=1.14u
xc_us up_s vss cap_cmim w=1.14u l=1.14u
xc_ua up_a vss cap_cmim w=1.14u l=1.14u
xc_ut up_t vss cap_cmim w=1.14u l=1.14u
xc_dr fb_b vss cap_cmim w=1.14u l=1.14u
xc_dm dn_m vss cap_cmim w=1.14u l=1.14u
xc_ds dn_s vss cap_cmim w=1.14u l=1.14u
xc_da dn_a vss cap_cmim w=1.14u l=1.14u
xc_dt dn_t vss cap_cmim w=1.14u l=1.14u
xc_bb both_b vss cap_cmim w=1.14u l=1.14u
xc_cl clear vss cap_cmim w=1.14u l=1.14u
xc_d1 clear_d1 vss cap_cmim w=1.14u l=1.14u
xc_d2 clear_d2 vss cap_cmim w=1.14u l=1.14u
xc_rb rstb vss cap_cmim w=1.6u l=1.6u      ; runs to both flip-flops
xc_r rst vss cap_cmim w=1.6u l=1.6u

.ends pfd
