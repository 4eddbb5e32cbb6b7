* Translinear squarer
.subckt squarer vdd gnd vx ix vdc vbn out
* compress the scale current
* I_sq = 1.07 I0 (its input sink 10.7 um against 10 um) puts the mean output at 17.8 pA for a 100 pA tone at the trimmed I0 of 283 pA (channel bench, tt)
xlsq vdd gnd vsq vdc vbn log_compressor wexp=3u lexp=30u wfb=32u lfb=8u win=10.7u wcomp=40u

* X squared over I_sq, the flipped follower carrying a copy of X
xnx ix ix gnd gnd sg13_hv_nmos w=28u l=14u   ; 392 um2 for 0.35 mV sigma VT, W/L 2 so xexps keeps 4 UT at ss, 0 C, 0.65 V
xsqa vdd gnd vsq vx a ix eplus wexp=3u lexp=30u wfb=64u lfb=16u wsink=28u lsink=14u

* twice I0 X over I_sq, the linear term
xsqb1 vdd gnd vsq vx out vbn eplus wexp=3u lexp=30u wfb=64u lfb=16u
xsqb2 vdd gnd vsq vx out vbn eplus wexp=3u lexp=30u wfb=64u lfb=16u

* I0 squared over I_sq, the constant term
xsqc vdd gnd vsq vdc a vbn eplus wexp=3u lexp=30u wfb=64u lfb=16u

* sink the two positive terms from the output
xna a a gnd gnd sg13_hv_nmos w=56u l=14u     ; 784 um2, as each 1% of mismatch here is 5 pA of offset; W/L 4 for headroom
xnb out a gnd gnd sg13_hv_nmos w=56u l=14u   ; matched to xna

* wire estimates
cw_a a gnd 10f
cw_vsq vsq gnd 5f
.ends squarer
