* E- transconductor cell
.subckt eminus vdd gnd vp vm out vbn wexp=2u lexp=20u wfb=24u lfb=6u wsink=10u lsink=10u wmir=20u lmir=2u
* flipped follower holds the shared source
xp1 d vp s s sg13_lv_pmos w={wexp} l={lexp}    ; exponential input device, 40 um2 for flicker noise
xp3 s d vdd vdd sg13_hv_pmos w={wfb} l={lfb}   ; VSG between Vx + 4 UT (ff, 50 C) and vdd - 4 UT (ss, 0 C, 0.65 V)
xn1 d vbn gnd gnd sg13_hv_nmos w={wsink} l={lsink}   ; I0 sink, thick oxide because lv nmos is near depletion
xp2 m vm s s sg13_lv_pmos w={wexp} l={lexp}    ; matched to xp1

* turn the sourced current into a sink
xn2 m m gnd gnd sg13_hv_nmos w={wmir} l={lmir}     ; wide so its VGS leaves xp2 saturated at 0.65 V
xn3 out m gnd gnd sg13_hv_nmos w={wmir} l={lmir}   ; matched to xn2

* wire estimates
* A drawn instance gets its wires from extraction, so LVS reads a copy without these lines (layout/bandpass.py).
cw_s s gnd 5f
cw_d d gnd 5f
cw_m m gnd 5f
.ends eminus
