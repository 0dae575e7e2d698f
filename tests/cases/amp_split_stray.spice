* vco_amp as the extractor writes it, cut down to its input pair and compensation
.subckt vco_amp in minus out nbias vdd vss
X1 tail nbias vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X14 side_a minus tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X15 side_b minus tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X18 zero minus cap_cmim l=15u w=15u
X24 tail minus side_a vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X25 zero out vss rppd l=29u w=0.5u b=0
Cw16 minus side_a 2.52623e-15
Cw20 minus vss 1.35363e-14
.ends vco_amp
.subckt vco drive sense band enable nbias clk_out tap track vdd vss
X1 sense drive vdd vdd sg13_lv_pmos w=12u l=1u
X2 minus minus vss vss sg13_lv_nmos w=1u l=1u
.ends vco
