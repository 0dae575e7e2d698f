* vco_amp with wire resistance extracted, cut down to its input pair and compensation
.subckt vco_amp in minus out nbias vdd vss
X14 side_a__a_6564_3708t0 minus__label1xt2 tail__a_3852_656t1 vss__label5xt4 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X15 side_b in tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X20 zero minus__label1xt0 cap_cmim l=27u w=27u
X24 tail__a_3852_656t0 minus__label1xt1 side_a__a_6564_3708t1 vss__label5xt5 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
Rw13 minus minus__label1xt0 75.0288
Rw15 minus minus__label1xt2 78.7421
.ends vco_amp
