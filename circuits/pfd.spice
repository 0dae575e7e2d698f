.subckt pfd ref fb enable up upb dn dnb vdd vss

* ref flip-flop: clock inverter
xmp_ur ref_b ref vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn_ur ref_b ref vss vss sg13_lv_nmos w=1.5u l=0.13u

* ref flip-flop: master, armed while ref is low
xmn_um1 up_m ref_b up_ma vss sg13_lv_nmos w=1u l=0.13u
xmn_um2 up_ma rstb vss vss sg13_lv_nmos w=1u l=0.13u
xmp_um up_m rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_umq up_mq up_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_umq up_mq up_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_umk up_m up_mq vdd vdd sg13_lv_pmos w=0.15u l=0.5u    ; weak keeper, overridden by arm and reset
xmn_umk up_m up_mq vss vss sg13_lv_nmos w=0.15u l=0.5u

* ref flip-flop: slave, set on the rising edge of ref
xmp_us1 up_sp up_m vdd vdd sg13_lv_pmos w=4u l=0.13u      ; a fast rising up_s keeps the gain near one at small phase
xmp_us2 up_s ref_b up_sp vdd sg13_lv_pmos w=4u l=0.13u     ; clocked device next to up_s, so up_sp is precharged
xmn_us up_s rst vss vss sg13_lv_nmos w=2u l=0.13u        ; overrides the stack until up_m rises
xmp_ua up_a up_s vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_ua up_a up_s vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_usk up_s up_a vdd vdd sg13_lv_pmos w=0.15u l=0.5u     ; weak keeper
xmn_usk up_s up_a vss vss sg13_lv_nmos w=0.15u l=0.5u

* ref flip-flop: complementary drivers
* the always-on pass gate matches the inverter that makes up_t, so up and upb cross together
xmn_uc up_a vdd up_c vss sg13_lv_nmos w=1u l=0.13u
xmp_uc up_a vss up_c vdd sg13_lv_pmos w=2u l=0.13u
xmp_ut up_t up_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_ut up_t up_a vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp_uo up up_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uo up up_c vss vss sg13_lv_nmos w=1u l=0.13u
xmp_uob upb up_t vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uob upb up_t vss vss sg13_lv_nmos w=1u l=0.13u

* fb flip-flop: clock inverter
xmp_dr fb_b fb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn_dr fb_b fb vss vss sg13_lv_nmos w=1.5u l=0.13u

* fb flip-flop: master
xmn_dm1 dn_m fb_b dn_ma vss sg13_lv_nmos w=1u l=0.13u
xmn_dm2 dn_ma rstb vss vss sg13_lv_nmos w=1u l=0.13u
xmp_dm dn_m rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_dmq dn_mq dn_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_dmq dn_mq dn_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp_dmk dn_m dn_mq vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmn_dmk dn_m dn_mq vss vss sg13_lv_nmos w=0.15u l=0.5u

* fb flip-flop: slave
xmp_ds1 dn_sp dn_m vdd vdd sg13_lv_pmos w=4u l=0.13u
xmp_ds2 dn_s fb_b dn_sp vdd sg13_lv_pmos w=4u l=0.13u
xmn_ds dn_s rst vss vss sg13_lv_nmos w=2u l=0.13u
xmp_da dn_a dn_s vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_da dn_a dn_s vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_dsk dn_s dn_a vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmn_dsk dn_s dn_a vss vss sg13_lv_nmos w=0.15u l=0.5u

* fb flip-flop: complementary drivers
xmn_dc dn_a vdd dn_c vss sg13_lv_nmos w=1u l=0.13u
xmp_dc dn_a vss dn_c vdd sg13_lv_pmos w=2u l=0.13u
xmp_dt dn_t dn_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_dt dn_t dn_a vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp_do dn dn_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_do dn dn_c vss vss sg13_lv_nmos w=1u l=0.13u
xmp_dob dnb dn_t vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_dob dnb dn_t vss vss sg13_lv_nmos w=1u l=0.13u

* clear when both slaves are set, or while enable is low
* the gate reads up_s and dn_s to keep the output drivers out of the reset loop
xmp_e enable_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_e enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_c1 rstb_p up_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_c2 rstb_p dn_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_c3 rstb enable_b rstb_p vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_c1 rstb up_s rstb_n1 vss sg13_lv_nmos w=0.9u l=0.13u    ; two mirrored stacks so neither input is the faster one
xmn_c2 rstb_n1 dn_s vss vss sg13_lv_nmos w=0.9u l=0.13u
xmn_c4 rstb dn_s rstb_n2 vss sg13_lv_nmos w=0.9u l=0.13u
xmn_c5 rstb_n2 up_s vss vss sg13_lv_nmos w=0.9u l=0.13u
xmn_c3 rstb enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_r rst rstb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_r rst rstb vss vss sg13_lv_nmos w=1.25u l=0.13u

* wire-load estimates
c_rb rstb vss 3f      ; runs to both flip-flops
c_r rst vss 3f
c_up up vss 3f      ; up to dnb run to the pump switches
c_upb upb vss 3f
c_dn dn vss 3f
c_dnb dnb vss 3f

.ends pfd
