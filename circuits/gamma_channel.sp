* Gamma-band energy-extractor channel
.subckt gamma_channel vdd gnd iin iout ibp iref trim0 trim1 trim2 trim3 trim4 trim5 trim6
* bias
xcore vdd gnd vbpc vx bias_core
xtrim vdd gnd vbpc trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn bias_trim
xmir vdd gnd vbn vx vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* band selection
xlog vdd gnd iin vdc vbn log_compressor
xbp vdd gnd iin vbpo vdc vbn vbp bandpass

* expanded band, one copy for the squarer and one for the trim test port
xexps vdd gnd vbpo vdc vbn ix exp_expander
xexpt vdd gnd vbpo vdc vbn ibp exp_expander

* energy
xsq vdd gnd vbpo ix vdc vbn vlpin squarer

* low-pass compressor, pedestal and low-pass
* The follower's reference device and sink are four I0_lp units, which lets it hold its shared source against the
* squarer's 100 Hz ripple behind a 28/28 um compensation capacitor with 81 deg of phase margin at the least. With
* one unit, or a larger capacitor, the source follows the ripple and the compressor rectifies it, which lifts the
* energy output. Its exponential devices are the chain's one geometry, 0.25/25 um (see the low-pass).
xloglp vdd gnd vlpin vdc_lp vbn_lp log_compressor wexp=0.25u lexp=25u wfb=6u lfb=5u wsink=4u lsink=40u win=4u wcomp=28u units=4
* pedestal, one I0_lp unit (30 pA at tt), keeps LOG_lp class A under a negative squarer offset; the chain's gain
* error multiplies I0_lp plus the pedestal, so each unit dropped takes about 4 pA off the zero-output spread
xped0 vlpin vbn_lp gnd gnd sg13_hv_nmos w=4u l=40u   ; an I0_lp unit of the bias mirrors
xlp vdd gnd vlpin vlpo vdc_lp vbn_lp vbp_lp lowpass

* output expander, with the chain's 0.25/25 um exponential devices
xexpo vdd gnd vlpo vdc_lp vbn_lp iout exp_expander wexp=0.25u lexp=25u wfb=6u lfb=5u wsink=4u lsink=40u

* reference output, two I0_lp units that copy I0_lp plus I_ped for the next stage to subtract
xref0 iref vbp_lp vdd vdd sg13_hv_pmos w=7u l=35u
xref1 iref vbp_lp vdd vdd sg13_hv_pmos w=7u l=35u

* wire estimates
cw_vbpo vbpo gnd 20f
cw_vlpin vlpin gnd 10f
cw_vlpo vlpo gnd 10f
cw_ix ix gnd 5f
.ends gamma_channel
