* parallel fingers for tests/test_netlist.py, written for the test
.subckt pump ndown pfeed vdd vss
X0 ndown pcas pfeed vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X22 pfeed pcas ndown vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X1 out nleg vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
X2 out nleg vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
X3 out nleg vss vss sg13_lv_nmos ad=0.6p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
X5 out nleg vss vss sg13_lv_nmos ad=0.6p pd=2u as=0.3p ps=2u w=4u l=20u pre_layout=0
X6 out nother vss vss sg13_lv_nmos ad=0.6p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
X7 out nleg vss vdd sg13_lv_nmos ad=0.6p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
C0 ndown vss 1.5f
.ends pump
.subckt other out vss
X9 out nleg vss vss sg13_lv_nmos ad=0.6p pd=2u as=0.3p ps=2u w=2u l=20u pre_layout=0
.ends other
