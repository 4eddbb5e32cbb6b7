* Translinear squarer
.subckt squarer vdd gnd vx ix vdc vbn out
* compress the scale current
* I_sq = 1.07 I0 (its input sink 10.7 um against 10 um) puts the mean output at 17.8 pA for a 100 pA tone at the trimmed I0 of 283 pA (channel bench, tt)
xlsq vdd gnd vsq vdc vbn log_compressor wexp=3u lexp=30u wfb=32u lfb=8u win=10.7u wcomp=56u   ; 56/56 um compensation holds the follower's margin against the four 4.2/42 um gates on vsq

* X squared over I_sq, the flipped follower carrying a copy of X
xnx ix ix gnd gnd sg13_hv_nmos w=40u l=20u   ; 800 um2 for 0.25 mV sigma VT, W/L 2 so xexps keeps 4 UT at ss, 0 C, 0.65 V; its gates set the ix pole (780 Hz at slow_cold after trim)
xsqa vdd gnd vsq vx a ix eplus wexp=4.2u lexp=42u wfb=64u lfb=16u wsink=40u lsink=20u   ; 176 um2 pair for 0.17 mV sigma VT a device, sink matched to xnx

* twice I0 X over I_sq, the linear term
* The I0 sinks are 32.8/40 um and not W/L 1, because at this length the hv nmos carries 22% more current per square
* than the 10/10 um units on vbn. That would leave about 65 pA of offset, as xexps keeps a 10/10 um sink.
* Sinks of 45/56 um with these pairs left Newton short of a point in a fast_hot sample.
xsqb1 vdd gnd vsq vx out vbn eplus wexp=4.2u lexp=42u wfb=64u lfb=16u wsink=32.8u lsink=40u   ; pair as xsqa; 1312 um2 sink for 0.19 mV sigma VT
xsqb2 vdd gnd vsq vx out vbn eplus wexp=4.2u lexp=42u wfb=64u lfb=16u wsink=32.8u lsink=40u   ; as xsqb1

* I0 squared over I_sq, the constant term
xsqc vdd gnd vsq vdc a vbn eplus wexp=4.2u lexp=42u wfb=64u lfb=16u wsink=32.8u lsink=40u   ; as xsqb1

* sink the two positive terms from the output
xna a a gnd gnd sg13_hv_nmos w=56u l=14u     ; 784 um2, as each 1% of mismatch here is 5 pA of offset; W/L 4 for headroom; its gates set the a pole (1.5 kHz at slow_cold after trim)
xnb out a gnd gnd sg13_hv_nmos w=56u l=14u   ; matched to xna

* wire estimates
cw_a a gnd 10f
cw_vsq vsq gnd 5f
.ends squarer
