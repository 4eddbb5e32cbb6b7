* Bias core

.subckt bias_core vdd gnd vbpc vx

* Form the diode branch
xpa vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=20u ng=1       ; unit of every vbpc mirror leg
xna vbpc nb gnd gnd sg13_hv_nmos w=40u l=20u ng=8        ; W/L 2 keeps nb low for Pb headroom at 0.65 V and ss, L 20 um for supply rejection

* Degenerate the K = 6 branch
xpb1 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb2 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb3 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb4 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb5 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb6 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xnb nb nb gnd gnd sg13_hv_nmos w=40u l=20u ng=8          ; matched to xna

* Drop n UT ln 6 across rhigh
* The 80 strips of 0.5 x 80.4 um give 21.0 MOhm at res_typ and 27 C (run bias/rchk). The kit model takes 0.08 um off the drawn width, and the minimum width gives the smallest area for the value.
xr vdd r gnd rhigh w=0.5u l=80.4u b=79

* Drop the headroom level vx below vdd
* Vx is the core current times a second rhigh of about twice R, so it is PTAT and follows no process corner.
* It carries the vdc and vdc_lp replicas as well, three I0_lp units or 3% more than the core current.
xnx vx nb gnd gnd sg13_hv_nmos w=40u l=20u ng=8          ; one core-current leg, matched to xna
xrx vdd vx gnd rhigh w=0.5u l=80.4u b=172                ; 173 strips, 45 MOhm for Vx of 5 UT

* Kick the core on at power-up
* The leaker and the kick capacitor hold nst at vdd while the core is off, so xinject pulls vbpc down.
* Once nb rises, xsense grounds nst and only the leaker current remains (run bias/detail: 0.7 pA at tt, 17 pA at ff and 50 C).
xleak nst vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1      ; off-state leakage as the only static pull-up
xkick vdd nst cap_cmim w=6.8u l=6.8u                     ; lifts nst with a fast supply ramp
xsense nst nb gnd gnd sg13_hv_nmos w=2u l=5u ng=1        ; sinks a fifth of the core current, far above the leaker
xinject vbpc nst gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1   ; thick oxide and long, so it is off at zero gate drive

* Estimate wire loads
cw_vbpc vbpc gnd 10f
cw_nb nb gnd 5f
cw_r r gnd 5f
cw_nst nst gnd 5f
cw_vx vx gnd 5f

.ends bias_core
