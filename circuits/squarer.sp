* Translinear squarer
.subckt squarer vdd gnd vx ix vdc vbn out
* compress the scale current
* I_sq = 1.07 I0 puts the mean output near 16.9 pA for a 100 pA tone at the trimmed I0 of 277 pA
xlsq vdd gnd vsq vdc vbn log_compressor wexp=3u lexp=30u win=5.35u

* X squared over I_sq, the flipped follower carrying a copy of X
xnx ix ix gnd gnd sg13_hv_nmos w=10u l=10u   ; 100 um2 so the copy of X matches within 0.5%
xsqa vdd gnd vsq vx a ix eplus wexp=3u lexp=30u wsink=10u lsink=10u

* twice I0 X over I_sq, the linear term
xsqb1 vdd gnd vsq vx out vbn eplus wexp=3u lexp=30u
xsqb2 vdd gnd vsq vx out vbn eplus wexp=3u lexp=30u

* I0 squared over I_sq, the constant term
xsqc vdd gnd vsq vdc a vbn eplus wexp=3u lexp=30u

* sink the two positive terms from the output
xna a a gnd gnd sg13_hv_nmos w=20u l=10u     ; 200 um2 for the offset of the subtraction
xnb out a gnd gnd sg13_hv_nmos w=20u l=10u   ; matched to xna

* wire estimates
cw_a a gnd 10f
cw_vsq vsq gnd 5f
.ends squarer
