.subckt pump_buffer in out nbias vdd vss

* input pair and mirror
* nmos pair, because its vgs of about 0.25 V leaves the tail room at in = 0.40 V
xmt1 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt2 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmi1 first in tail vss sg13_lv_nmos w=20u l=1u ng=2
xmi2 mirror out tail vss sg13_lv_nmos w=20u l=1u ng=2
xml1 first mirror vdd vdd sg13_lv_pmos w=10u l=2u
xml2 mirror mirror vdd vdd sg13_lv_pmos w=10u l=2u

* output stage
* the sink runs near 50 uA, so the stage can both take and give the full 25 uA of a pump direction
xmo out first vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xms1 out nbias vss vss sg13_lv_nmos w=40u l=1u ng=4
xms2 out nbias vss vss sg13_lv_nmos w=40u l=1u ng=4

* miller compensation
xrz first zero vss rppd w=1u l=6u b=0
xcc zero out cap_cmim w=16u l=16u

* wire-load estimates
xcw_in in vss cap_cmim w=1.6u l=1.6u
xcw_out out vss cap_cmim w=1.6u l=1.6u

.ends pump_buffer
