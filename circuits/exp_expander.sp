* EXP expander
.subckt exp_expander vdd gnd vin vdc vbn out wexp=2u lexp=20u wfb=24u lfb=6u wsink=10u lsink=10u
* flipped follower holds the shared source
xp1 d vdc s s sg13_lv_pmos w={wexp} l={lexp}   ; exponential reference device
xp3 s d vdd vdd sg13_hv_pmos w={wfb} l={lfb}   ; VSG between Vx + 4 UT (ff, 50 C) and vdd - 4 UT (ss, 0 C, 0.65 V)
xn1 d vbn gnd gnd sg13_hv_nmos w={wsink} l={lsink}   ; bias sink

* expanded output
xp2 out vin s s sg13_lv_pmos w={wexp} l={lexp} ; matched to xp1

* wire estimates
cw_s s gnd 5f
cw_d d gnd 5f
.ends exp_expander
