.subckt divider clk enable fb early late vdd vss

* clock buffer
xmp_c1 clk_b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; small input load on the vco tap
xmn_c1 clk_b clk vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp_c2 ck clk_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xmn_c2 ck clk_b vss vss sg13_lv_nmos w=3u l=0.13u

* reset
* rst pulls every b node low and cuts its precharge, so all outputs read 0 at either clock level
xmp_r rst enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_r rst enable vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 0, self-correcting input
* q0 takes not q3, but is held low while q1 is low and q2 is high, which clears every illegal state within five clocks
* each clocked pmos sits next to its output node, so an input that falls while ck is high cannot share charge into it
xmp_0a a0_p qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp_0b a0_x qb2 vdd vdd sg13_lv_pmos w=3u l=0.13u    ; wider for the series pair
xmp_0d a0_p q1 a0_x vdd sg13_lv_pmos w=3u l=0.13u
xmp_0c a0 ck a0_p vdd sg13_lv_pmos w=2u l=0.13u
xmn_0a a0 qb3 a0_n vss sg13_lv_nmos w=0.8u l=0.13u
xmn_0b a0_n qb2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmn_0d a0_n q1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp_0e b0_p rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_0f b0 ck b0_p vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_0e b0 a0 b0_n vss sg13_lv_nmos w=1u l=0.13u
xmn_0f b0_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmn_0r b0 rst vss vss sg13_lv_nmos w=0.3u l=0.13u     ; reset only, not in the timing path
xmp_0g qb0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_0g qb0 b0 qb0_n vss sg13_lv_nmos w=1.2u l=0.13u
xmn_0h qb0_n ck vss vss sg13_lv_nmos w=1.2u l=0.13u
xmp_0q q0 qb0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn_0q q0 qb0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp_0k qb0 q0 vdd vdd sg13_lv_pmos w=0.15u l=0.4u     ; weak keeper holds qb0 while ck is low
xmn_0k qb0 q0 vss vss sg13_lv_nmos w=0.15u l=0.4u

* stage 1
xmp_1a a1_p q0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp_1c a1 ck a1_p vdd sg13_lv_pmos w=2u l=0.13u
xmn_1a a1 q0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_1e b1_p rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_1f b1 ck b1_p vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_1e b1 a1 b1_n vss sg13_lv_nmos w=1u l=0.13u
xmn_1f b1_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmn_1r b1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_1g qb1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_1g qb1 b1 qb1_n vss sg13_lv_nmos w=1.2u l=0.13u
xmn_1h qb1_n ck vss vss sg13_lv_nmos w=1.2u l=0.13u
xmp_1q q1 qb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn_1q q1 qb1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp_1k qb1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.4u
xmn_1k qb1 q1 vss vss sg13_lv_nmos w=0.15u l=0.4u

* stage 2
xmp_2a a2_p q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp_2c a2 ck a2_p vdd sg13_lv_pmos w=2u l=0.13u
xmn_2a a2 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_2e b2_p rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_2f b2 ck b2_p vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_2e b2 a2 b2_n vss sg13_lv_nmos w=1u l=0.13u
xmn_2f b2_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmn_2r b2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_2g qb2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_2g qb2 b2 qb2_n vss sg13_lv_nmos w=1.2u l=0.13u
xmn_2h qb2_n ck vss vss sg13_lv_nmos w=1.2u l=0.13u
xmp_2q q2 qb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn_2q q2 qb2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp_2k qb2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.4u
xmn_2k qb2 q2 vss vss sg13_lv_nmos w=0.15u l=0.4u

* stage 3
xmp_3a a3_p q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp_3c a3 ck a3_p vdd sg13_lv_pmos w=2u l=0.13u
xmn_3a a3 q2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_3e b3_p rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_3f b3 ck b3_p vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_3e b3 a3 b3_n vss sg13_lv_nmos w=1u l=0.13u
xmn_3f b3_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmn_3r b3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_3g qb3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_3g qb3 b3 qb3_n vss sg13_lv_nmos w=1.2u l=0.13u
xmn_3h qb3_n ck vss vss sg13_lv_nmos w=1.2u l=0.13u
xmp_3q q3 qb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn_3q q3 qb3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp_3k qb3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.4u
xmn_3k qb3 q3 vss vss sg13_lv_nmos w=0.15u l=0.4u

* output buffers
* a tapered chain gives fb an edge like the reference's, about 65 ps into the pfd and its wire,
* because the pfd's input inverter turns a slower edge into extra delay against ref
* early and late get the same chain to stay one clock either side of fb
xmp_e1 early_b q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_e1 early_b q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_e2 early_c early_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_e2 early_c early_b vss vss sg13_lv_nmos w=1u l=0.13u
xmp_e3 early_d early_c vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn_e3 early_d early_c vss vss sg13_lv_nmos w=2u l=0.13u
xmp_e4 early early_d vdd vdd sg13_lv_pmos w=8u l=0.13u
xmn_e4 early early_d vss vss sg13_lv_nmos w=4u l=0.13u
xmp_f1 fb_b q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_f1 fb_b q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_f2 fb_c fb_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_f2 fb_c fb_b vss vss sg13_lv_nmos w=1u l=0.13u
xmp_f3 fb_d fb_c vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn_f3 fb_d fb_c vss vss sg13_lv_nmos w=2u l=0.13u
xmp_f4 fb fb_d vdd vdd sg13_lv_pmos w=8u l=0.13u
xmn_f4 fb fb_d vss vss sg13_lv_nmos w=4u l=0.13u
xmp_l1 late_b q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_l1 late_b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_l2 late_c late_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_l2 late_c late_b vss vss sg13_lv_nmos w=1u l=0.13u
xmp_l3 late_d late_c vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn_l3 late_d late_c vss vss sg13_lv_nmos w=2u l=0.13u
xmp_l4 late late_d vdd vdd sg13_lv_pmos w=8u l=0.13u
xmn_l4 late late_d vss vss sg13_lv_nmos w=4u l=0.13u

* wire-load estimates
c_ck ck vss 5f      ; clock spine over four stages
c_fb fb vss 5f      ; runs to the pfd and the lock detector
c_early early vss 3f
c_late late vss 3f

.ends divider
