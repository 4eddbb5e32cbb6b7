* Log-domain low-pass biquad
.subckt lowpass vdd gnd vin v2 vdc vbn vbp
* state capacitors, Q = sqrt(C1/C2) = 0.707 and corner 5.4 Hz at I0_lp
xc1 v1 gnd cap_cmim w=115.4u l=115.4u   ; C1 20 pF
xc2 v2 gnd cap_cmim w=163.2u l=163.2u   ; C2 40 pF

* exponential devices
* Every pair of the I0_lp chain (LOG_lp, this low-pass, EXP_out and the vdc_lp replica) is one geometry,
* 0.25/25 um: W/L 0.01 keeps each VSG, and so each E+ output's VSD, at the level that the headroom row needs.
* The 6.25 um2 of thin oxide sets the balance between matching and leakage: the kit's 2.2 mV um sigma VT gives
* 0.88 mV (2.7 % of a current) and its 4 nm width error 1.6 %, against 4.4 % and 2.7 % at 0.15/15 um, while the
* four gates on vlpo draw 0.24 pA at ff, 50 C, 0.8 V, under the 0.3 pA of leak_lp. At 0.3/30 um they draw 0.39 pA.

* first integrator: input, damping and feedback from the second
xin  vdd gnd v1 vin v1 vbn eminus wexp=0.25u lexp=25u wfb=6u lfb=5u wsink=4u lsink=40u wmir=24u lmir=12u
xfb  vdd gnd v1 v2 v1 vbn eplus wexp=0.25u lexp=25u wfb=6u lfb=5u wsink=4u lsink=40u
xdmp vdd gnd v1 vdc v1 vbn eminus wexp=0.25u lexp=25u wfb=4u lfb=10u wsink=4u lsink=40u wmir=10u lmir=5u
xn0  v1 vbp vdd vdd sg13_hv_pmos w=7u l=35u   ; I0_lp source that sets the damping

* second integrator
xfw  vdd gnd v2 v1 v2 vbn eminus wexp=0.25u lexp=25u wfb=4.5u lfb=21u wsink=4u lsink=40u wmir=10u lmir=5u   ; 4.5/21 um feedback device, whose VSG leaves its sink 5 UT at ss, 0 C, 0.65 V (3/21 um left 4.47 UT)
xref vdd gnd v2 vdc v2 vbn eplus wexp=0.25u lexp=25u wfb=4.5u lfb=21u wsink=4u lsink=40u   ; as xfw

* wire estimates
cw_v1 v1 gnd 10f
cw_v2 v2 gnd 10f
.ends lowpass
