* E+ transconductor cell
.subckt eplus vdd gnd vp vm out vbn wexp=2u lexp=20u wfb=0.3u lfb=10u wsink=5u lsink=5u
* flipped follower holds the shared source
xp1 d vp s s sg13_lv_pmos w={wexp} l={lexp}    ; exponential input device, 40 um2 for flicker noise
xp3 s d vdd vdd sg13_lv_pmos w={wfb} l={lfb}   ; high-VT feedback device keeps xp1 saturated
xn1 d vbn gnd gnd sg13_hv_nmos w={wsink} l={lsink}   ; I0 sink, thick oxide because lv nmos is near depletion

* output device shares source and well with xp1
xp2 out vm s s sg13_lv_pmos w={wexp} l={lexp}  ; matched to xp1

* wire estimates
cw_s s gnd 5f
cw_d d gnd 5f
.ends eplus
