* LOG compressor
.subckt log_compressor vdd gnd in vdc vbn wexp=2u lexp=20u wfb=24u lfb=6u wsink=10u lsink=10u win=10u wcomp=20u units=1
* flipped follower holds the shared source
xp1 d vdc s s sg13_lv_pmos w={units*wexp} l={lexp} ng={units}   ; exponential reference device, one finger a unit
xp3 s d vdd vdd sg13_hv_pmos w={wfb} l={lfb}   ; VSG between Vx + 4 UT (ff, 50 C) and vdd - 4 UT (ss, 0 C, 0.65 V)
xn1 d vbn gnd gnd sg13_hv_nmos w={units*wsink} l={lsink} ng={units}   ; bias sink, one finger a unit

* compensate the follower
* The diode node carries the gates of the next stage, which puts a second pole near the follower's crossover,
* so the feedback gate gets a capacitor that makes its own pole dominant.
xcomp d gnd cap_cmim w={wcomp} l={wcomp}

* diode carries I0 plus the input current
xp2 in in s s sg13_lv_pmos w={wexp} l={lexp}   ; matched to xp1
xn2 in vbn gnd gnd sg13_hv_nmos w={win} l={lsink}    ; input bias sink that keeps the input class A

* wire estimates
cw_s s gnd 5f
cw_d d gnd 5f
.ends log_compressor
