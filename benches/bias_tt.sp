* Bias chain check at the typical corner

.param vdd=0.7
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/bias_core.sp
.include circuits/bias_trim.sp
.include circuits/bias_mirrors.sp
.options abstol=1e-17 gmin=1e-15 reltol=1e-5 vntol=1e-7 method=gear

* Ramp the supply through its source resistance
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 100

* Strap the trim pins to code 32
* Each pin hangs on a resistor pair to vdd and gnd, so it follows the supply ramp and alter can recode it.
rt0h t0 vdd 1e15
rt0l t0 0 1
rt1h t1 vdd 1e15
rt1l t1 0 1
rt2h t2 vdd 1e15
rt2l t2 0 1
rt3h t3 vdd 1e15
rt3l t3 0 1
rt4h t4 vdd 1e15
rt4l t4 0 1
rt5h t5 vdd 1
rt5l t5 0 1e15

* Build the bias chain
xcore vdd 0 vbpc vx bias_core
xtrim vdd 0 vbpc t0 t1 t2 t3 t4 t5 itrim bias_trim
xmir vdd 0 itrim vx vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* Hang a test leg on each gate line
* Resistor dividers on a separate copy of the supply hold the test drains near 0.3 V and 0.4 V.
* Voltage sources on those drains stall the time step, because their branch currents are only pA.
vtest vtest 0 pwl(0 0 10u {vdd})
rtna vtest tn 1.333Meg
rtnb tn 0 1Meg
rtpa vtest tp 0.75Meg
rtpb tp 0 1Meg
xtn tn vbn 0 0 sg13_hv_nmos w=5u l=5u ng=1
xtnlp tn vbn_lp 0 0 sg13_hv_nmos w=0.5u l=5u ng=1
xtp tp vbp vtest vtest sg13_hv_pmos w=5u l=5u ng=1
xtplp tp vbp_lp vtest vtest sg13_hv_pmos w=0.5u l=5u ng=1

.control
set num_threads=1
save all @n.xmir.xdn1.nsg13_hv_nmos[ids] @n.xmir.xdn2.nsg13_hv_nmos[ids] @n.xmir.xdn3.nsg13_hv_nmos[ids] @n.xmir.xdn4.nsg13_hv_nmos[ids] @n.xmir.xdn5.nsg13_hv_nmos[ids] @n.xmir.xdn6.nsg13_hv_nmos[ids] @n.xmir.xdn7.nsg13_hv_nmos[ids] @n.xmir.xdn8.nsg13_hv_nmos[ids] @n.xmir.xdn9.nsg13_hv_nmos[ids] @n.xmir.xdn10.nsg13_hv_nmos[ids] @n.xtn.nsg13_hv_nmos[ids] @n.xtnlp.nsg13_hv_nmos[ids] @n.xtp.nsg13_hv_pmos[ids] @n.xtplp.nsg13_hv_pmos[ids] @n.xcore.xpa.nsg13_lv_pmos[ids]

* Start up at code 32 and read every line
echo "bias_tt: start-up transient at code 32"
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let out = core[last]
echo "core_current = $&out"
let out = @n.xcore.xpa.nsg13_lv_pmos[ids][last]
echo "core_diode_current = $&out"
let out = @n.xtn.nsg13_hv_nmos[ids][last]
echo "i0 = $&out"
let out = @n.xtnlp.nsg13_hv_nmos[ids][last]
echo "i0_lp = $&out"
let out = @n.xtp.nsg13_hv_pmos[ids][last]
echo "i0_pmos = $&out"
let out = @n.xtplp.nsg13_hv_pmos[ids][last]
echo "i0_lp_pmos = $&out"
let out = v(vdc)[last]
echo "vdc = $&out"
let out = v(vdc_lp)[last]
echo "vdc_lp = $&out"

let supply = -i(vsup)
let out = supply[last]
echo "supply_current = $&out"
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let trim = @n.xmir.xdn1.nsg13_hv_nmos[ids] + @n.xmir.xdn2.nsg13_hv_nmos[ids] + @n.xmir.xdn3.nsg13_hv_nmos[ids] + @n.xmir.xdn4.nsg13_hv_nmos[ids] + @n.xmir.xdn5.nsg13_hv_nmos[ids] + @n.xmir.xdn6.nsg13_hv_nmos[ids] + @n.xmir.xdn7.nsg13_hv_nmos[ids] + @n.xmir.xdn8.nsg13_hv_nmos[ids] + @n.xmir.xdn9.nsg13_hv_nmos[ids] + @n.xmir.xdn10.nsg13_hv_nmos[ids]
let out = trim[last]
echo "itrim_32 = $&out"
let out = trim[last] / core[last]
echo "trim_ratio_32 = $&out"

* Recode to 0 and start up again
echo "bias_tt: start-up transient at code 0"
alter rt0h = 1e15
alter rt0l = 1
alter rt1h = 1e15
alter rt1l = 1
alter rt2h = 1e15
alter rt2l = 1
alter rt3h = 1e15
alter rt3l = 1
alter rt4h = 1e15
alter rt4l = 1
alter rt5h = 1e15
alter rt5l = 1
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let trim = @n.xmir.xdn1.nsg13_hv_nmos[ids] + @n.xmir.xdn2.nsg13_hv_nmos[ids] + @n.xmir.xdn3.nsg13_hv_nmos[ids] + @n.xmir.xdn4.nsg13_hv_nmos[ids] + @n.xmir.xdn5.nsg13_hv_nmos[ids] + @n.xmir.xdn6.nsg13_hv_nmos[ids] + @n.xmir.xdn7.nsg13_hv_nmos[ids] + @n.xmir.xdn8.nsg13_hv_nmos[ids] + @n.xmir.xdn9.nsg13_hv_nmos[ids] + @n.xmir.xdn10.nsg13_hv_nmos[ids]
let out = trim[last]
echo "itrim_0 = $&out"
let out = trim[last] / core[last]
echo "trim_ratio_0 = $&out"

* Recode to 16 and start up again
echo "bias_tt: start-up transient at code 16"
alter rt0h = 1e15
alter rt0l = 1
alter rt1h = 1e15
alter rt1l = 1
alter rt2h = 1e15
alter rt2l = 1
alter rt3h = 1e15
alter rt3l = 1
alter rt4h = 1
alter rt4l = 1e15
alter rt5h = 1e15
alter rt5l = 1
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let trim = @n.xmir.xdn1.nsg13_hv_nmos[ids] + @n.xmir.xdn2.nsg13_hv_nmos[ids] + @n.xmir.xdn3.nsg13_hv_nmos[ids] + @n.xmir.xdn4.nsg13_hv_nmos[ids] + @n.xmir.xdn5.nsg13_hv_nmos[ids] + @n.xmir.xdn6.nsg13_hv_nmos[ids] + @n.xmir.xdn7.nsg13_hv_nmos[ids] + @n.xmir.xdn8.nsg13_hv_nmos[ids] + @n.xmir.xdn9.nsg13_hv_nmos[ids] + @n.xmir.xdn10.nsg13_hv_nmos[ids]
let out = trim[last]
echo "itrim_16 = $&out"
let out = trim[last] / core[last]
echo "trim_ratio_16 = $&out"

* Recode to 48 and start up again
echo "bias_tt: start-up transient at code 48"
alter rt0h = 1e15
alter rt0l = 1
alter rt1h = 1e15
alter rt1l = 1
alter rt2h = 1e15
alter rt2l = 1
alter rt3h = 1e15
alter rt3l = 1
alter rt4h = 1
alter rt4l = 1e15
alter rt5h = 1
alter rt5l = 1e15
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let trim = @n.xmir.xdn1.nsg13_hv_nmos[ids] + @n.xmir.xdn2.nsg13_hv_nmos[ids] + @n.xmir.xdn3.nsg13_hv_nmos[ids] + @n.xmir.xdn4.nsg13_hv_nmos[ids] + @n.xmir.xdn5.nsg13_hv_nmos[ids] + @n.xmir.xdn6.nsg13_hv_nmos[ids] + @n.xmir.xdn7.nsg13_hv_nmos[ids] + @n.xmir.xdn8.nsg13_hv_nmos[ids] + @n.xmir.xdn9.nsg13_hv_nmos[ids] + @n.xmir.xdn10.nsg13_hv_nmos[ids]
let out = trim[last]
echo "itrim_48 = $&out"
let out = trim[last] / core[last]
echo "trim_ratio_48 = $&out"

* Recode to 63 and start up again
echo "bias_tt: start-up transient at code 63"
alter rt0h = 1
alter rt0l = 1e15
alter rt1h = 1
alter rt1l = 1e15
alter rt2h = 1
alter rt2l = 1e15
alter rt3h = 1
alter rt3l = 1e15
alter rt4h = 1
alter rt4l = 1e15
alter rt5h = 1
alter rt5l = 1e15
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let trim = @n.xmir.xdn1.nsg13_hv_nmos[ids] + @n.xmir.xdn2.nsg13_hv_nmos[ids] + @n.xmir.xdn3.nsg13_hv_nmos[ids] + @n.xmir.xdn4.nsg13_hv_nmos[ids] + @n.xmir.xdn5.nsg13_hv_nmos[ids] + @n.xmir.xdn6.nsg13_hv_nmos[ids] + @n.xmir.xdn7.nsg13_hv_nmos[ids] + @n.xmir.xdn8.nsg13_hv_nmos[ids] + @n.xmir.xdn9.nsg13_hv_nmos[ids] + @n.xmir.xdn10.nsg13_hv_nmos[ids]
let out = trim[last]
echo "itrim_63 = $&out"
let out = trim[last] / core[last]
echo "trim_ratio_63 = $&out"
.endc

.end
