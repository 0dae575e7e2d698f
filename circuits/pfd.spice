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

* ref flip-flop: make-before-break drivers
* up_a to up_d5 form one inverter chain, and either switch of a pair turns on when a chain
* tap falls at its own nand, so the on-edges of the two switches come from equal inverters
xmp_ud2 up_d2 up_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; sized as xmp_ua, so the taps match
xmn_ud2 up_d2 up_a vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_ud3 up_d3 up_d2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_ud3 up_d3 up_d2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_ud4 up_d4 up_d3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_ud4 up_d4 up_d3 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_ud5 up_d5 up_d4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_ud5 up_d5 up_d4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_ud6 up_d6 up_d5 vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; load only, so up_d5 sees what up_d4 sees
xmn_ud6 up_d6 up_d5 vss vss sg13_lv_nmos w=1.25u l=0.13u

* nand of the in-phase taps for the dummy switch, of the inverted taps for the out switch
xmp_un1a up_n1 up_d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_un1b up_n1 up_d4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_un1a up_n1 up_d4 up_n1x vss sg13_lv_nmos w=1.5u l=0.13u
xmn_un1b up_n1x up_d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp_un2a up_n2 up_d3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_un2b up_n2 up_d5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_un2a up_n2 up_d5 up_n2x vss sg13_lv_nmos w=1.5u l=0.13u
xmn_un2b up_n2x up_d3 vss vss sg13_lv_nmos w=1.5u l=0.13u

* up rises late and falls at once, upb falls at once and rises late
xmp_uo up up_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uo up up_n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp_uob upb up_n2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_uob upb up_n2 vss vss sg13_lv_nmos w=1u l=0.13u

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

* fb flip-flop: make-before-break drivers
* dn_a to dn_d5 form one inverter chain, and either switch of a pair turns on when a chain
* tap falls at its own nand, so the on-edges of the two switches come from equal inverters
xmp_dd2 dn_d2 dn_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; sized as xmp_da, so the taps match
xmn_dd2 dn_d2 dn_a vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_dd3 dn_d3 dn_d2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_dd3 dn_d3 dn_d2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_dd4 dn_d4 dn_d3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_dd4 dn_d4 dn_d3 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_dd5 dn_d5 dn_d4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_dd5 dn_d5 dn_d4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmp_dd6 dn_d6 dn_d5 vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; load only, so dn_d5 sees what dn_d4 sees
xmn_dd6 dn_d6 dn_d5 vss vss sg13_lv_nmos w=1.25u l=0.13u

* nand of the in-phase taps for the dummy switch, of the inverted taps for the out switch
xmp_dn1a dn_n1 dn_d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_dn1b dn_n1 dn_d4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_dn1a dn_n1 dn_d4 dn_n1x vss sg13_lv_nmos w=1.5u l=0.13u
xmn_dn1b dn_n1x dn_d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp_dn2a dn_n2 dn_d3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_dn2b dn_n2 dn_d5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_dn2a dn_n2 dn_d5 dn_n2x vss sg13_lv_nmos w=1.5u l=0.13u
xmn_dn2b dn_n2x dn_d3 vss vss sg13_lv_nmos w=1.5u l=0.13u

* one more inversion for the nmos switches, with the first stage as the up drivers so the nand loads match
* dn rises at once and falls late, dnb falls late and rises at once
xmp_db1 dn_m1 dn_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_db1 dn_m1 dn_n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp_db2 dn_m2 dn_n2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_db2 dn_m2 dn_n2 vss vss sg13_lv_nmos w=1u l=0.13u
xmp_dob dnb dn_m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_dob dnb dn_m1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp_do dn dn_m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_do dn dn_m2 vss vss sg13_lv_nmos w=1u l=0.13u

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
