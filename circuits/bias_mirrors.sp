* Bias mirrors

.subckt bias_mirrors vdd gnd vbn vx vbp vbn_lp vbp_lp vdc vdc_lp

* Divide the trim current, which enters at vbn, by 10 into the I0 line
* Every I0 leg is this 10/10 um unit. At 100 um2 its sigma VT is 0.7 mV, 2% of I0, half that of the 5/5 um unit.
xdn1 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1         ; I0 unit, ten in parallel give the 10:1
xdn2 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn3 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn4 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn5 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn6 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn7 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn8 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn9 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdn10 vbn vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1

* Turn I0 into the PMOS line
* Four units average the turnaround's mismatch, which sets the band-pass damping source xn0 and with it Q:
* one unit of each gave about 2.4% of Q's sigma.
xnvbp1 vbp vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1       ; I0 unit legs
xnvbp2 vbp vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xnvbp3 vbp vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xnvbp4 vbp vbn gnd gnd sg13_hv_nmos w=10u l=10u ng=1
xdp1 vbp vbp vdd vdd sg13_hv_pmos w=14u l=7u ng=1          ; PMOS I0 units, W/L 2 so their VSG leaves xnvbp 4 UT at ss, 0 C, 0.65 V
xdp2 vbp vbp vdd vdd sg13_hv_pmos w=14u l=7u ng=1
xdp3 vbp vbp vdd vdd sg13_hv_pmos w=14u l=7u ng=1
xdp4 vbp vbp vdd vdd sg13_hv_pmos w=14u l=7u ng=1

* Divide I0 by 10 into the low-power NMOS line
* Every I0_lp leg is this 4/40 um unit (W/L of the old 0.5/5 um). Its sigma VT is 0.55 mV, 1.6% of I0_lp, against 12.5% at 2.5 um2.
xpvbnlp vbn_lp vbp vdd vdd sg13_hv_pmos w=14u l=7u ng=1    ; one PMOS I0 leg
xdnlp1 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1  ; low-power unit, ten in parallel give I0/10
xdnlp2 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp3 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp4 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp5 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp6 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp7 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp8 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp9 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xdnlp10 vbn_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1

* Turn I0/10 into the low-power PMOS line
* iref copies this line twice, so its two devices set most of iref's error
xnvbplp vbp_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1 ; one low-power NMOS leg
xdplp vbp_lp vbp_lp vdd vdd sg13_hv_pmos w=7u l=35u ng=1   ; low-power PMOS unit, 245 um2 for 0.29 mV sigma VT, W/L 0.2 for headroom

* Stack the filtered common-mode level under vx
* The diode runs at I0/5 and drives 20 pF, a pole near 15 Hz that keeps the core's and the mirrors' noise
* off the band-pass reference. The lv gates on vdc leak 1 to 4 pA into this node, so in the channel vdc sits
* up to 6 mV above the bias blocks alone.
xpvdc1 vdc vdc vx vx sg13_lv_pmos w=0.5u l=65u ng=1        ; I0/10 each, 65 rather than 50 um to cancel the narrow-width gain, so vdc keeps its I0 level
xpvdc2 vdc vdc vx vx sg13_lv_pmos w=0.5u l=65u ng=1
xnvdc1 vdc vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1     ; two low-power NMOS legs
xnvdc2 vdc vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1
xcdc vdc gnd cap_cmim w=115u l=115u                        ; 20 pF

* Stack the low-power common-mode level at I0/10 under vx
xpvdclp vdc_lp vdc_lp vx vx sg13_lv_pmos w=0.25u l=25u ng=1 ; replica of the I0_lp chain's 0.25/25 um exponential devices, so vdc_lp tracks their VSG over corners
xnvdclp vdc_lp vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u ng=1 ; one low-power NMOS leg

* Estimate wire loads
cw_vbn vbn gnd 10f
cw_vbp vbp gnd 10f
cw_vbn_lp vbn_lp gnd 10f
cw_vbp_lp vbp_lp gnd 10f
cw_vdc vdc gnd 10f
cw_vdc_lp vdc_lp gnd 10f

.ends bias_mirrors
