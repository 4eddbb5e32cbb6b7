* Bias mirrors

.subckt bias_mirrors vdd gnd itrim vx vbn vbp vbn_lp vbp_lp vdc vdc_lp

* Join the trim input to the NMOS gate line
* The two pins are one net. A 1 ohm resistor joins them because a subcircuit cannot list one node under two port names.
rjoin itrim vbn 1

* Divide the trim current by 10 into the I0 line
xdn1 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1           ; I0 unit, ten in parallel give the 10:1
xdn2 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn3 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn4 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn5 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn6 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn7 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn8 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn9 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn10 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1

* Turn I0 into the PMOS line
xnvbp vbp vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1          ; one I0 unit leg
xdp vbp vbp vdd vdd sg13_hv_pmos w=5u l=5u ng=1            ; PMOS I0 unit, thick oxide for no gate leakage

* Divide I0 by 10 into the low-power NMOS line
xpvbnlp vbn_lp vbp vdd vdd sg13_hv_pmos w=5u l=5u ng=1     ; one PMOS I0 leg
xdnlp1 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 ; low-power unit, ten in parallel give I0/10
xdnlp2 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp3 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp4 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp5 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp6 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp7 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp8 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp9 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp10 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1

* Turn I0/10 into the low-power PMOS line
xnvbplp vbp_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 ; one low-power NMOS leg
xdplp vbp_lp vbp_lp vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1  ; low-power PMOS unit

* Stack the common-mode level at I0 under vx
xpvdc vdc vdc vx vx sg13_lv_pmos w=2u l=20u ng=1           ; same exponential unit as the core, own well
xnvdc vdc vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1          ; one I0 unit leg

* Stack the low-power common-mode level at I0/10 under vx
xpvdclp vdc_lp vdc_lp vx vx sg13_lv_pmos w=0.5u l=50u ng=1 ; shape of the low-power exponential devices, a tenth of the W/L of xpvdc
xnvdclp vdc_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 ; one low-power NMOS leg

* Estimate wire loads
cw_vbn vbn gnd 10f
cw_vbp vbp gnd 10f
cw_vbn_lp vbn_lp gnd 10f
cw_vbp_lp vbp_lp gnd 10f
cw_vdc vdc gnd 10f
cw_vdc_lp vdc_lp gnd 10f

.ends bias_mirrors
