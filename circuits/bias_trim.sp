* Bias trim

.subckt bias_trim vdd gnd vbpc t0 t1 t2 t3 t4 t5 itrim

* Base leg, 38 LSB
xbase itrim vbpc vdd vdd sg13_lv_pmos w=2u l=35.7u ng=1

* Bit 5, 32 LSB
xm5 a5 vbpc vdd vdd sg13_lv_pmos w=2u l=42.4u ng=1

* Bit 4, 16 LSB
xm4a s4a vbpc vdd vdd sg13_lv_pmos w=2u l=42.4u ng=1
xm4b a4 vbpc s4a vdd sg13_lv_pmos w=2u l=42.4u ng=1

* Bit 3, 8 LSB
xm3a s3a vbpc vdd vdd sg13_lv_pmos w=2u l=42.4u ng=1
xm3b s3b vbpc s3a vdd sg13_lv_pmos w=2u l=42.4u ng=1
xm3c s3c vbpc s3b vdd sg13_lv_pmos w=2u l=42.4u ng=1
xm3d a3 vbpc s3c vdd sg13_lv_pmos w=2u l=42.4u ng=1

* Bit 2, 4 LSB
xm2a s2a vbpc vdd vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm2b a2 vbpc s2a vdd sg13_lv_pmos w=1u l=91.4u ng=1

* Bit 1, 2 LSB
xm1a s1a vbpc vdd vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm1b s1b vbpc s1a vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm1c s1c vbpc s1b vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm1d a1 vbpc s1c vdd sg13_lv_pmos w=1u l=91.4u ng=1

* Bit 0, 1 LSB
xm0a s0a vbpc vdd vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0b s0b vbpc s0a vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0c s0c vbpc s0b vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0d s0d vbpc s0c vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0e s0e vbpc s0d vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0f s0f vbpc s0e vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0g s0g vbpc s0f vdd sg13_lv_pmos w=1u l=91.4u ng=1
xm0h a0 vbpc s0g vdd sg13_lv_pmos w=1u l=91.4u ng=1

* Output switches
xsw5 itrim g5 a5 vdd sg13_hv_pmos w=32u l=5u ng=4
xsw4 itrim g4 a4 vdd sg13_hv_pmos w=16u l=5u ng=2
xsw3 itrim g3 a3 vdd sg13_hv_pmos w=8u l=5u ng=1
xsw2 itrim g2 a2 vdd sg13_hv_pmos w=4u l=5u ng=1
xsw1 itrim g1 a1 vdd sg13_hv_pmos w=2u l=5u ng=1
xsw0 itrim g0 a0 vdd sg13_hv_pmos w=1u l=5u ng=1

* Pin inverters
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

* Wire estimates
cw_itrim itrim gnd 10f
cw_a5 a5 gnd 3f
cw_a4 a4 gnd 3f
cw_a3 a3 gnd 3f
cw_a2 a2 gnd 3f
cw_a1 a1 gnd 3f
cw_a0 a0 gnd 3f

.ends bias_trim
