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
xin  vdd gnd v1 vin v1 vbn eminus
xfb  vdd gnd v1 v2 v1 vbn eplus
xdmp vdd gnd v1 vdc v1 vbn eminus
xn0  v1 vbp vdd vdd sg13_hv_pmos w=14u l=7u   ; I0 source that sets the damping

* second integrator
xfw  vdd gnd v2 v1 v2 vbn eminus
xref vdd gnd v2 vdc v2 vbn eplus

.ends bandpass
