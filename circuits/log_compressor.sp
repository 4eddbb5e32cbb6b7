* LOG compressor
.subckt log_compressor vdd gnd in vdc vbn wexp=2u lexp=20u wfb=0.3u lfb=10u wsink=5u lsink=5u win=5u
* flipped follower holds the shared source
xp1 d vdc s s sg13_lv_pmos w={wexp} l={lexp}   ; exponential reference device
xp3 s d vdd vdd sg13_lv_pmos w={wfb} l={lfb}   ; high-VT feedback device keeps xp1 saturated
xn1 d vbn gnd gnd sg13_hv_nmos w={wsink} l={lsink}   ; bias sink

* diode carries I0 plus the input current
xp2 in in s s sg13_lv_pmos w={wexp} l={lexp}   ; matched to xp1
xn2 in vbn gnd gnd sg13_hv_nmos w={win} l={lsink}    ; input bias sink that keeps the input class A

* wire estimates
cw_s s gnd 5f
cw_d d gnd 5f
.ends log_compressor
