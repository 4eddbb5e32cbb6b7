* Bias trim

.subckt bias_trim vdd gnd vbpc t0 t1 t2 t3 t4 t5 itrim

* Source the fixed 38 LSB
xbase itrim vbpc vdd vdd sg13_lv_pmos w=2u l=35.09u ng=1   ; tuned at tt for 0.55 of the core current (run bias/sweep_tt)

* Mirror bit 5, 32 LSB
xm5 a5 vbpc vdd vdd sg13_lv_pmos w=2u l=41.41u ng=1        ; 2 um wide like xpa, so the ratio holds over corners

* Mirror bit 4, 16 LSB
xm4 a4 vbpc vdd vdd sg13_lv_pmos w=2u l=81.1u ng=1         ; 2 um wide like xpa

* Mirror bit 3, 8 LSB
xm3 a3 vbpc vdd vdd sg13_lv_pmos w=2u l=155.6u ng=1        ; 2 um wide like xpa

* Mirror bit 2, 4 LSB
xm2 a2 vbpc vdd vdd sg13_lv_pmos w=1u l=170.0u ng=1        ; 1 um wide, so narrow-width gain offsets gate leakage

* Mirror bit 1, 2 LSB
xm1 a1 vbpc vdd vdd sg13_lv_pmos w=0.8u l=267.3u ng=1      ; 0.8 um wide, for the same balance

* Mirror bit 0, 1 LSB
xm0 a0 vbpc vdd vdd sg13_lv_pmos w=0.8u l=465u ng=1        ; 0.8 um wide, for the same balance

* Switch each leg to itrim
* Every switch has its own n-well tied to its source. With the well at vdd the body effect lifts the leg node until the mirror runs out of headroom at 0.65 V.
xsw5 itrim g5 a5 a5 sg13_hv_pmos w=32u l=5u ng=4           ; 1 um per LSB keeps off/on below 0.1 % at ff, 50 C (run bias/detail)
xsw4 itrim g4 a4 a4 sg13_hv_pmos w=16u l=5u ng=2
xsw3 itrim g3 a3 a3 sg13_hv_pmos w=8u l=5u ng=1
xsw2 itrim g2 a2 a2 sg13_hv_pmos w=4u l=5u ng=1
xsw1 itrim g1 a1 a1 sg13_hv_pmos w=2u l=5u ng=1
xsw0 itrim g0 a0 a0 sg13_hv_pmos w=1u l=5u ng=1

* Park the off legs at vdd
* An off leg is held at vdd rather than left floating, so it carries no current and its node stays defined.
xpk5 a5 t5 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk4 a4 t4 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk3 a3 t3 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk2 a2 t2 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk1 a1 t1 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xpk0 a0 t0 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1

* Balance the gate leakage on vbpc
* A parked leg leaks about twice the gate current of a running one into vbpc, which shifts the core diode current with the code.
* Each bit therefore has a gate-only dummy of half its leg area. The dummy is tied to vdd while the bit runs and to vbpc while it is off, so the leakage stays the same for every code.
xbal5 bal5 vbpc bal5 vdd sg13_lv_pmos w=2u l=20.7u ng=1
xbh5 bal5 g5 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl5 vbpc t5 bal5 vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbal4 bal4 vbpc bal4 vdd sg13_lv_pmos w=2u l=40.55u ng=1
xbh4 bal4 g4 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl4 vbpc t4 bal4 vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbal3 bal3 vbpc bal3 vdd sg13_lv_pmos w=2u l=77.8u ng=1
xbh3 bal3 g3 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl3 vbpc t3 bal3 vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbal2 bal2 vbpc bal2 vdd sg13_lv_pmos w=1u l=85.0u ng=1
xbh2 bal2 g2 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl2 vbpc t2 bal2 vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbal1 bal1 vbpc bal1 vdd sg13_lv_pmos w=0.8u l=133.65u ng=1
xbh1 bal1 g1 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl1 vbpc t1 bal1 vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbal0 bal0 vbpc bal0 vdd sg13_lv_pmos w=0.8u l=232.5u ng=1
xbh0 bal0 g0 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xbl0 vbpc t0 bal0 vdd sg13_hv_pmos w=0.5u l=5u ng=1

* Invert the trim pins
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
cw_itrim itrim gnd 10f
cw_a5 a5 gnd 3f
cw_bal5 bal5 gnd 2f
cw_g5 g5 gnd 2f
cw_a4 a4 gnd 3f
cw_bal4 bal4 gnd 2f
cw_g4 g4 gnd 2f
cw_a3 a3 gnd 3f
cw_bal3 bal3 gnd 2f
cw_g3 g3 gnd 2f
cw_a2 a2 gnd 3f
cw_bal2 bal2 gnd 2f
cw_g2 g2 gnd 2f
cw_a1 a1 gnd 3f
cw_bal1 bal1 gnd 2f
cw_g1 g1 gnd 2f
cw_a0 a0 gnd 3f
cw_bal0 bal0 gnd 2f
cw_g0 g0 gnd 2f

.ends bias_trim
