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

* Supply and per-block probes
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 100
vpcore vdd vdd_core 0
vptrim vdd vdd_trim 0
vpmir vdd vdd_mir 0

* Trim pins, code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* Bias chain
xcore vdd_core 0 vbpc bias_core
xtrim vdd_trim 0 vbpc t0 t1 t2 t3 t4 t5 itrim bias_trim
vitrim itrim itrim_m 0
xmir vdd_mir 0 itrim_m vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* Test legs on each gate line
vtn tn 0 0.3
xtn tn vbn 0 0 sg13_hv_nmos w=5u l=5u ng=1
vtnlp tnlp 0 0.3
xtnlp tnlp vbn_lp 0 0 sg13_hv_nmos w=0.5u l=5u ng=1
vtp vtp_s 0 {vdd}
vtpd tp 0 0.4
xtp tp vbp vtp_s vtp_s sg13_hv_pmos w=5u l=5u ng=1
vtplp tplp 0 0.4
xtplp tplp vbp_lp vtp_s vtp_s sg13_hv_pmos w=0.5u l=5u ng=1

.control
set num_threads=1
echo "bias_tt: start-up transient at code 32"
tran 20u 20m 0 50u
let last = length(time) - 1
let core = (v(vdd) - v(xcore.r)) / 21e6
let i0 = i(vtn)
let i0_lp = i(vtnlp)
let i0_p = -i(vtpd)
let i0_lp_p = -i(vtplp)
let trim = i(vitrim)
let supply = -i(vsup)
let supply_core = i(vpcore)
let supply_trim = i(vptrim)
let supply_mirrors = i(vpmir)
let out = core[last]
echo "core_current = $&out"
let out = i0[last]
echo "i0 = $&out"
let out = i0_lp[last]
echo "i0_lp = $&out"
let out = i0_p[last]
echo "i0_pmos = $&out"
let out = i0_lp_p[last]
echo "i0_lp_pmos = $&out"
let out = v(vdc)[last]
echo "vdc = $&out"
let out = v(vdc_lp)[last]
echo "vdc_lp = $&out"
let out = trim[last]
echo "itrim_32 = $&out"
let out = supply[last]
echo "supply_current = $&out"
let out = supply_core[last]
echo "supply_core = $&out"
let out = supply_trim[last]
echo "supply_trim = $&out"
let out = supply_mirrors[last]
echo "supply_mirrors = $&out"
.endc

.end
