* Log-domain band-pass biquad
.subckt bandpass vdd gnd vin v1 vdc vbn vbp
* state capacitors, Q = sqrt(C1/C2) = 2
* C1 is 16 and C2 is 4 unit capacitors of 3.49 pF, the common-centroid array of the layout
xc1_00 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_01 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_02 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_03 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_04 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_05 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_06 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_07 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_08 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_09 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_10 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_11 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_12 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_13 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_14 v1 gnd cap_cmim w=48.2u l=48.2u
xc1_15 v1 gnd cap_cmim w=48.2u l=48.2u
xc2_00 v2 gnd cap_cmim w=48.2u l=48.2u
xc2_01 v2 gnd cap_cmim w=48.2u l=48.2u
xc2_02 v2 gnd cap_cmim w=48.2u l=48.2u
xc2_03 v2 gnd cap_cmim w=48.2u l=48.2u

* first integrator: input, damping and feedback from the second
* Q is sqrt(C1/C2) sqrt(I_fb I_fw)/I_n0 at DC, and the lag of the xfw mirror and the LOG input pole add
* about 9% to it at 50 Hz, less the 4% that the filtered vdc line takes off. The tail of xfb is therefore
* 0.90 I0, which brings Q back to 2 and lifts the second state's DC level away from the class-A edge. A
* larger damping current did the same for Q but raised the THD above 1%.
xin  vdd gnd v1 vin v1 vbn eminus
xfb  vdd gnd v1 v2 v1 vbn eplus wsink=9u   ; 0.90 of an I0 unit
xdmp vdd gnd v1 vdc v1 vbn eminus
xn0  v1 vbp vdd vdd sg13_hv_pmos w=28.9u l=14u   ; I0 from the 14/7 um xdp line, 405 um2 for 0.6% sigma

* second integrator
* Of the three E- mirrors only that of xfw sets Q, by the root of its gain, so only it is enlarged.
* The mirrors of xin and xdmp stay small because their lag bends the response away from a biquad.
xfw  vdd gnd v2 v1 v2 vbn eminus wmir=40u lmir=4u   ; 160 um2 each, 2.2% sigma of gain
xref vdd gnd v2 vdc v2 vbn eplus

.ends bandpass
