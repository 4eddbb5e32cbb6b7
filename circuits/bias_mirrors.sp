* Bias mirrors

.subckt bias_mirrors vdd gnd itrim vbn vbp vbn_lp vbp_lp vdc vdc_lp

* Trim input, 10:1 unit diodes
vprobe_trim itrim vbn 0
xdn1 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn2 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn3 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn4 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn5 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn6 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn7 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn8 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn9 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdn10 vbn vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1

* PMOS line, I0
xnvbp vbp vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1
xdp vbp vbp vdd vdd sg13_hv_pmos w=5u l=5u ng=1

* Low-power NMOS line, I0/10
xpvbnlp vbn_lp vbp vdd vdd sg13_hv_pmos w=5u l=5u ng=1
xdnlp1 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp2 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp3 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp4 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp5 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp6 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp7 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp8 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp9 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdnlp10 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1

* Low-power PMOS line, I0/10
xnvbplp vbp_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1
xdplp vbp_lp vbp_lp vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1

* Common-mode level, I0
xpvx nvx nvx vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xpvdc vdc vdc nvx nvx sg13_lv_pmos w=2u l=20u ng=1
xnvdc vdc vbn gnd gnd sg13_hv_nmos w=5u l=5u ng=1

* Low-power common-mode level, I0/10
xpvxlp nvx_lp nvx_lp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xpvdclp vdc_lp vdc_lp nvx_lp nvx_lp sg13_lv_pmos w=0.5u l=50u ng=1
xnvdclp vdc_lp vbn_lp gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1

* Wire estimates
cw_vbn vbn gnd 10f
cw_vbp vbp gnd 10f
cw_vbn_lp vbn_lp gnd 10f
cw_vbp_lp vbp_lp gnd 10f
cw_nvx nvx gnd 3f
cw_vdc vdc gnd 10f
cw_nvx_lp nvx_lp gnd 3f
cw_vdc_lp vdc_lp gnd 10f

.ends bias_mirrors
