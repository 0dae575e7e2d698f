.subckt vco_amp in minus out nbias vdd vss

* input pair
* nmos pair, because its vgs of about 0.25 V leaves the tail room at in = 0.40 V
xmt1 tail nbias vss vss sg13_lv_nmos w=10u l=8u    ; six units, 12 uA, keep the closed loop flat near the pll's crossover
xmt2 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt3 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt4 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt5 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmt6 tail nbias vss vss sg13_lv_nmos w=10u l=8u
xmi1 side_a minus tail vss sg13_lv_nmos w=8u l=1u ng=2
xmi2 side_b in tail vss sg13_lv_nmos w=8u l=1u ng=2

* mirrors to the output
* Every side folds back through a mirror, so out swings to within 0.1 V of either rail
* whatever in is, and the current keeps rising up to in = vdd.
xmp_a side_a side_a vdd vdd sg13_lv_pmos w=6u l=1u
xmp_a_copy out side_a vdd vdd sg13_lv_pmos w=6u l=1u
xmp_b side_b side_b vdd vdd sg13_lv_pmos w=6u l=1u
xmp_b_copy fold side_b vdd vdd sg13_lv_pmos w=6u l=1u
xmn_fold fold fold vss vss sg13_lv_nmos w=2u l=1u
xmn_fold_copy out fold vss vss sg13_lv_nmos w=2u l=1u

* miller compensation across the V-to-I device it drives, whose drain is minus
xrz out zero vss rppd w=0.5u l=31.5u b=0    ; 16k, a larger one loses margin at ss_cold with vctrl at 0.80 V, where the V-to-I device's gm is highest
xcc zero minus cap_cmim w=27u l=27u    ; about 1.1 pF, holds 60 deg over mismatch at vctrl = 0.40 V and 1.32 V, where the V-to-I device carries least current

.ends vco_amp
