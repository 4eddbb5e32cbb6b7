* Bias core

.subckt bias_core vdd gnd vbpc

* Diode branch
xpa vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=20u ng=1
xna vbpc nb gnd gnd sg13_hv_nmos w=10u l=5u ng=2

* Degenerated branch, K = 6
xpb1 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb2 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb3 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb4 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb5 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xpb6 nb vbpc r r sg13_lv_pmos w=2u l=20u ng=1
xnb nb nb gnd gnd sg13_hv_nmos w=10u l=5u ng=2
xr vdd r gnd rhigh w=0.5u l=80.4u b=79

* Start-up
xleak nst vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
ckick vdd nst 70f
xsense nst nb gnd gnd sg13_hv_nmos w=2u l=5u ng=1
xinject vbpc nst gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1

* Wire estimates
cw_vbpc vbpc gnd 10f
cw_nb nb gnd 5f
cw_r r gnd 5f
cw_nst nst gnd 5f

.ends bias_core
