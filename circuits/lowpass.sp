* Log-domain low-pass biquad
.subckt lowpass vdd gnd vin v2 vdc vbn vbp
* state capacitors, Q = sqrt(C1/C2) = 0.707 and corner 5.4 Hz at I0_lp
xc1 v1 gnd cap_cmim w=115.4u l=115.4u   ; C1 20 pF
xc2 v2 gnd cap_cmim w=163.2u l=163.2u   ; C2 40 pF

* exponential devices
* Every pair is 0.15/15 um, W/L 0.01 on 2.25 um2 of thin oxide, so the gate current on v1, v2 and vin stays under
* 0.3 pA at ff, 50 C, 0.8 V. A shorter pair of higher W/L leaks as little but lowers each VSG, and an E+ output then
* has less than 4 UT of VSD at ff, 50 C, 0.65 V.

* first integrator: input, damping and feedback from the second
xin  vdd gnd v1 vin v1 vbn eminus wexp=0.15u lexp=15u wfb=6u lfb=5u wsink=4u lsink=40u wmir=24u lmir=12u
xfb  vdd gnd v1 v2 v1 vbn eplus wexp=0.15u lexp=15u wfb=6u lfb=5u wsink=4u lsink=40u
xdmp vdd gnd v1 vdc v1 vbn eminus wexp=0.15u lexp=15u wfb=4u lfb=10u wsink=4u lsink=40u wmir=10u lmir=5u
xn0  v1 vbp vdd vdd sg13_hv_pmos w=7u l=35u   ; I0_lp source that sets the damping

* second integrator
xfw  vdd gnd v2 v1 v2 vbn eminus wexp=0.15u lexp=15u wfb=3u lfb=21u wsink=4u lsink=40u wmir=10u lmir=5u
xref vdd gnd v2 vdc v2 vbn eplus wexp=0.15u lexp=15u wfb=3u lfb=21u wsink=4u lsink=40u

* wire estimates
cw_v1 v1 gnd 10f
cw_v2 v2 gnd 10f
.ends lowpass
