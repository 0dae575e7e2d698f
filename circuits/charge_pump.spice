.subckt charge_pump up upb dn dnb band ibias nbias out dummy pbias vdd vss

* bias input
* a subcircuit can't join two ports without an element, so the pin reaches nbias through a short rppd link
xrlink ibias nbias vss rppd w=2u l=0.5u b=0
xmb1 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmb2 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmb3 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmb4 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmb5 nbias nbias vss vss sg13_lv_nmos w=10u l=8u

* cascode gate bias
* pcas and ncas hang off nbias alone, so the chain starts with ibias and has no second stable state
xmpc_n pcas nbias vss vss sg13_lv_nmos w=10u l=8u
xmpc_d pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u     ; long and narrow to sit one source headroom above the cascode vsg
xmnc_p ncas pcas vdd vdd sg13_lv_pmos w=2u l=2u
xmnc_d ncas ncas vss vss sg13_lv_nmos w=1u l=8u      ; about 0.21 V across the feed and down-leg sources

* feed into the pmos diode group
* one fixed unit, and the vco's track sink on pbias adds the rest of the diode's current,
* so icp falls where the ring needs less current and kvco is high
xmf1 feed nbias vss vss sg13_lv_nmos w=10u l=8u

* start-up boost: four more feed units while vctrl lies below about 0.35 to 0.45 V, where the
* vco's track current is still near its floor, so the loop slews from a discharged filter
xmbs_p start out vdd vdd sg13_lv_pmos w=0.6u l=2u
xmbs_n start out vss vss sg13_lv_nmos w=1u l=1u
xmbs_sw feed start boost vss sg13_lv_nmos w=4u l=0.13u
xmfb1 boost nbias vss vss sg13_lv_nmos w=10u l=8u
xmfb2 boost nbias vss vss sg13_lv_nmos w=10u l=8u
xmfb3 boost nbias vss vss sg13_lv_nmos w=10u l=8u
xmfb4 boost nbias vss vss sg13_lv_nmos w=10u l=8u
xmfc pbias ncas feed vss sg13_lv_nmos w=10u l=0.5u

* pmos diode group, cascoded so its vsd equals that of the legs
* mirror ratios are set by counting equal fingers, because current per um of W changes with W in this kit
xmpd1 pdiode pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpd2 pdiode pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpd3 pdiode pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpd4 pdiode pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpd5 pdiode pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpdc pbias pcas pdiode vdd sg13_lv_pmos w=20u l=0.5u ng=2

* pmos feed into the nmos diode group
xmpf1 pfeed pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpf2 pfeed pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpf3 pfeed pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpf4 pfeed pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpf5 pfeed pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xmpfc ndown pcas pfeed vdd sg13_lv_pmos w=20u l=0.5u ng=2

* nmos diode group for the down legs
* narrow 2u fingers raise vgs to about 0.43 V, which keeps this diode's cascode out of triode
xmnd1 ndiode ndown vss vss sg13_lv_nmos w=4u l=20u ng=2
xmnd2 ndiode ndown vss vss sg13_lv_nmos w=4u l=20u ng=2
xmnd3 ndiode ndown vss vss sg13_lv_nmos w=4u l=20u ng=2
xmnd4 ndiode ndown vss vss sg13_lv_nmos w=4u l=20u ng=2
xmnd5 ndiode ndown vss vss sg13_lv_nmos w=4u l=20u ng=2
xmndc ndown ncas ndiode vss sg13_lv_nmos w=10u l=0.5u ng=2

* band select
* leg 5 stops when its cascode gates are pulled to the rails
xmbi_p bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmbi_n bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpg_n pcas5 bandb pcas vss sg13_lv_nmos w=0.5u l=0.13u
xmpg_p pcas5 band pcas vdd sg13_lv_pmos w=0.5u l=0.13u
xmpg_off pcas5 bandb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmng_n ncas5 bandb ncas vss sg13_lv_nmos w=0.5u l=0.13u
xmng_p ncas5 band ncas vdd sg13_lv_pmos w=0.5u l=0.13u
xmng_off ncas5 band vss vss sg13_lv_nmos w=0.5u l=0.13u

* up legs
xmu1 uleg1 pbias vdd vdd sg13_lv_pmos w=25u l=4u ng=5
xmu2 uleg2 pbias vdd vdd sg13_lv_pmos w=25u l=4u ng=5
xmu3 uleg3 pbias vdd vdd sg13_lv_pmos w=25u l=4u ng=5
xmu4 uleg4 pbias vdd vdd sg13_lv_pmos w=25u l=4u ng=5
xmu5 uleg5 pbias vdd vdd sg13_lv_pmos w=25u l=4u ng=5
xmuc1 usum pcas uleg1 vdd sg13_lv_pmos w=10u l=0.5u
xmuc2 usum pcas uleg2 vdd sg13_lv_pmos w=10u l=0.5u
xmuc3 usum pcas uleg3 vdd sg13_lv_pmos w=10u l=0.5u
xmuc4 usum pcas uleg4 vdd sg13_lv_pmos w=10u l=0.5u
xmuc5 usum pcas5 uleg5 vdd sg13_lv_pmos w=10u l=0.5u

* down legs
xmd1 dleg1 ndown vss vss sg13_lv_nmos w=10u l=20u ng=5
xmd2 dleg2 ndown vss vss sg13_lv_nmos w=10u l=20u ng=5
xmd3 dleg3 ndown vss vss sg13_lv_nmos w=10u l=20u ng=5
xmd4 dleg4 ndown vss vss sg13_lv_nmos w=10u l=20u ng=5
xmd5 dleg5 ndown vss vss sg13_lv_nmos w=10u l=20u ng=5
xmdc1 dsum ncas dleg1 vss sg13_lv_nmos w=5u l=0.5u
xmdc2 dsum ncas dleg2 vss sg13_lv_nmos w=5u l=0.5u
xmdc3 dsum ncas dleg3 vss sg13_lv_nmos w=5u l=0.5u
xmdc4 dsum ncas dleg4 vss sg13_lv_nmos w=5u l=0.5u
xmdc5 dsum ncas5 dleg5 vss sg13_lv_nmos w=5u l=0.5u

* steering switches
* the pfd turns each pair make-before-break, so usum and dsum always have a path and hold their level
* every pfd output sees one switch and one half-size dummy of the same width, so up and dn keep equal edges
* switches stay small because wider ones carry more channel charge from out to the dummy side every cycle
xmus_o out upb usum vdd sg13_lv_pmos w=2u l=0.13u
xmus_d dummy up usum vdd sg13_lv_pmos w=2u l=0.13u
xmus_x out up out vdd sg13_lv_pmos w=1u l=0.13u
xmus_y dummy upb dummy vdd sg13_lv_pmos w=1u l=0.13u
xmds_o out dn dsum vss sg13_lv_nmos w=2u l=0.13u
xmds_d dummy dnb dsum vss sg13_lv_nmos w=2u l=0.13u
xmds_x out dnb out vss sg13_lv_nmos w=1u l=0.13u
xmds_y dummy dn dummy vss sg13_lv_nmos w=1u l=0.13u

* dummy node reservoir
* absorbs the gate feedthrough of the dummy-side switches, which the buffer is too slow to follow
xcdummy dummy vss cap_cmim w=26u l=26u

.ends charge_pump
