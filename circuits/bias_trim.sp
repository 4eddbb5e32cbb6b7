* Bias trim

.subckt bias_trim vdd gnd vbpc t0 t1 t2 t3 t4 t5 t6 itrim

* Copy a fifth of the core current
xcopy nd vbpc vdd vdd sg13_lv_pmos w=2u l=93u ng=1         ; as wide as xpa, so the ratio holds over corners
xnd nd nd gnd gnd sg13_hv_nmos w=30u l=30u ng=1            ; 900 um2 for 1 % in the turnaround, W/L 1 leaves xcopy 0.2 V at 0.65 V and ss
xnm vu nd gnd gnd sg13_hv_nmos w=30u l=30u ng=1            ; matched to xnd

* Regenerate the unit gate line
* The diode and every leg are fingers of one 12/6 um hv pmos unit, so each ratio is a finger count and holds
* over corners and temperature. Thick oxide keeps gate leakage off vu, because a thin-oxide leg leaks about
* 1 pA at ff and 50 C whether it runs or not, against a unit current of 80 pA.
xdiode vu vu vdd vdd sg13_hv_pmos w=276u l=6u ng=23        ; 23 units set the unit current to a 23rd of the copy

* Source the fixed 54 units
* With 54 fixed units a step is at most 1/54, 1.85% of the current at its own code, and codes 0 to 127 span
* 0.46 to 1.53 of mid-code, which covers the corners and mismatch samples with about ten codes to spare.
xbase itrim vu vdd vdd sg13_hv_pmos w=648u l=6u ng=54

* Mirror the bit legs, 64 to 1 units
* A 72 um2 unit has a VT sigma of 0.53 mV in the kit's mismatch model, so the 64-unit leg is within 0.13 of a
* unit at one sigma and the largest step stays under 2% of the current at its code.
xm6 a6 vu vdd vdd sg13_hv_pmos w=768u l=6u ng=64
xm5 a5 vu vdd vdd sg13_hv_pmos w=384u l=6u ng=32
xm4 a4 vu vdd vdd sg13_hv_pmos w=192u l=6u ng=16
xm3 a3 vu vdd vdd sg13_hv_pmos w=96u l=6u ng=8
xm2 a2 vu vdd vdd sg13_hv_pmos w=48u l=6u ng=4
xm1 a1 vu vdd vdd sg13_hv_pmos w=24u l=6u ng=2
xm0 a0 vu vdd vdd sg13_hv_pmos w=12u l=6u ng=1

* Switch each leg to itrim
* Every switch has its own n-well tied to its source. With the well at vdd the body effect lifts the leg node until the mirror runs out of headroom at 0.65 V.
xsw6 itrim g6 a6 a6 sg13_hv_pmos w=64u l=5u ng=8           ; 1 um per unit, so every on switch drops the same voltage
xsw5 itrim g5 a5 a5 sg13_hv_pmos w=32u l=5u ng=4
xsw4 itrim g4 a4 a4 sg13_hv_pmos w=16u l=5u ng=2
xsw3 itrim g3 a3 a3 sg13_hv_pmos w=8u l=5u ng=1
xsw2 itrim g2 a2 a2 sg13_hv_pmos w=4u l=5u ng=1
xsw1 itrim g1 a1 a1 sg13_hv_pmos w=2u l=5u ng=1
xsw0 itrim g0 a0 a0 sg13_hv_pmos w=1u l=5u ng=1

* Park the off legs at vdd
xpk6 a6 t6 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk5 a5 t5 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk4 a4 t4 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk3 a3 t3 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk2 a2 t2 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk1 a1 t1 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk0 a0 t0 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1

* Invert the trim pins
xip6 g6 t6 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin6 g6 t6 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip5 g5 t5 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin5 g5 t5 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip4 g4 t4 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin4 g4 t4 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip3 g3 t3 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin3 g3 t3 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip2 g2 t2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin2 g2 t2 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip1 g1 t1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin1 g1 t1 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xip0 g0 t0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xin0 g0 t0 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1

* Estimate wire loads
cw_nd nd gnd 5f
cw_vu vu gnd 20f
cw_itrim itrim gnd 10f
cw_a6 a6 gnd 3f
cw_g6 g6 gnd 2f
cw_a5 a5 gnd 3f
cw_g5 g5 gnd 2f
cw_a4 a4 gnd 3f
cw_g4 g4 gnd 2f
cw_a3 a3 gnd 3f
cw_g3 g3 gnd 2f
cw_a2 a2 gnd 3f
cw_g2 g2 gnd 2f
cw_a1 a1 gnd 3f
cw_g1 g1 gnd 2f
cw_a0 a0 gnd 3f
cw_g0 g0 gnd 2f

.ends bias_trim
