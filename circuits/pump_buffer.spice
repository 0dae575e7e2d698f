.subckt pump_buffer in minus out nbias vdd vss

* input pair and mirror
* nmos pair, because its vgs of about 0.25 V leaves the tail room at in = 0.40 V
xmt1 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt2 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmi1 first in tail vss sg13_lv_nmos w=20u l=1u ng=2
xmi2 mirror minus tail vss sg13_lv_nmos w=20u l=1u ng=2
xml1 first mirror vdd vdd sg13_lv_pmos w=10u l=2u
xml2 mirror mirror vdd vdd sg13_lv_pmos w=10u l=2u

* output stage
* the sink runs near 50 uA, so the stage can take the full 25 uA of a pump direction
* l = 4u keeps its ratio to the l = 8u bias diodes steady over temperature, where l = 1u fell short when cold
xmo out first vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12    ; wide to give 80 uA with 0.28 V of vsd at vdd = 1.08 V
xms1 out nbias vss vss sg13_lv_nmos w=40u l=4u ng=4
xms2 out nbias vss vss sg13_lv_nmos w=40u l=4u ng=4
xms3 out nbias vss vss sg13_lv_nmos w=40u l=4u ng=4
xms4 out nbias vss vss sg13_lv_nmos w=40u l=4u ng=4
xms5 out nbias vss vss sg13_lv_nmos w=40u l=4u ng=4

* miller compensation
xrz first zero vss rppd w=1u l=20u b=0     ; above 1/gm of xmo, so the zero sits in the left half plane
xcc zero out cap_cmim w=24u l=24u

.ends pump_buffer
