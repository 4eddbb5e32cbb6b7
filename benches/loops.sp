* flipped-follower loops, phase margin from the closed-loop step response
.include circuits/bias_core.sp
.include circuits/bias_trim.sp
.include circuits/bias_mirrors.sp
.include circuits/eplus.sp
.include circuits/eminus.sp
.include circuits/log_compressor.sp
.include circuits/exp_expander.sp
.param vdd=0.7
.options reltol=1e-5 vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear

* supply and bias at code 32
vsup sup 0 dc {vdd}
rsup sup vdd 100
xcore vdd 0 vbpc bias_core
xtrim vdd 0 vbpc 0 0 0 0 0 vdd itrim bias_trim
xmir vdd 0 itrim vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* 1 mV step with a 1 us edge on each loop's input, riding on the bias level

* eplus_bp
v1 vp1 vdc pwl(0 0 2m 0 2.001m 1m)
xeplus_bp vdd 0 vp1 vdc ho1 vbn eplus
vho1 ho1 0 dc {vdd-0.3}

* eminus_bp
v2 vp2 vdc pwl(0 0 2m 0 2.001m 1m)
xeminus_bp vdd 0 vp2 vdc ho2 vbn eminus
vho2 ho2 0 dc {vdd-0.3}

* log_bp
v3 vp3 vdc pwl(0 0 2m 0 2.001m 1m)
xlog_bp vdd 0 in3 vp3 vbn log_compressor
cin3 in3 0 1p

* exp_bp
v4 vp4 vdc pwl(0 0 2m 0 2.001m 1m)
xexp_bp vdd 0 vdc vp4 vbn ho4 exp_expander
vho4 ho4 0 dc {vdd-0.3}

* eplus_lp
v5 vp5 vdc_lp pwl(0 0 2m 0 2.001m 1m)
xeplus_lp vdd 0 vp5 vdc_lp ho5 vbn_lp eplus wexp=0.5u lexp=50u wfb=0.15u lfb=20u wsink=0.5u lsink=5u
vho5 ho5 0 dc {vdd-0.3}

* eminus_lp
v6 vp6 vdc_lp pwl(0 0 2m 0 2.001m 1m)
xeminus_lp vdd 0 vp6 vdc_lp ho6 vbn_lp eminus wexp=0.5u lexp=50u wfb=0.15u lfb=20u wsink=0.5u lsink=5u wmir=1u lmir=2u
vho6 ho6 0 dc {vdd-0.3}

* log_lp
v7 vp7 vdc_lp pwl(0 0 2m 0 2.001m 1m)
xlog_lp vdd 0 in7 vp7 vbn_lp log_compressor wexp=0.5u lexp=50u wfb=0.15u lfb=20u wsink=0.5u lsink=5u win=0.5u
cin7 in7 0 1p

* exp_lp
v8 vp8 vdc_lp pwl(0 0 2m 0 2.001m 1m)
xexp_lp vdd 0 vdc_lp vp8 vbn_lp ho8 exp_expander wexp=0.5u lexp=50u wfb=0.15u lfb=20u wsink=0.5u lsink=5u
vho8 ho8 0 dc {vdd-0.3}

.control
set num_threads=1
save v(xeplus_bp.s) v(xeminus_bp.s) v(xlog_bp.s) v(xexp_bp.s) v(xeplus_lp.s) v(xeminus_lp.s) v(xlog_lp.s) v(xexp_lp.s) v(vdd) v(xcore.r)
optran 1 1 1 100u 300m 0
tran 1u 6m 0 1u
let tend = time[length(time)-1]
if tend < 5.999e-3
  echo "transient stopped early"
  quit 1
end
let core = (v(vdd) - v(xcore.r)) / 20e6
if core[length(core)-1] < 1e-9
  echo "bias core current is not above 1 nA"
  quit 1
end
let pmmin = 90
* eplus_bp
meas tran s0_eplus_bp avg v(xeplus_bp.s) from=1.5m to=2m
meas tran s1_eplus_bp avg v(xeplus_bp.s) from=5.5m to=6m
meas tran sx_eplus_bp max v(xeplus_bp.s) from=2m to=6m
let os = (sx_eplus_bp - s1_eplus_bp) / (s1_eplus_bp - s0_eplus_bp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_eplus_bp = pm
echo "pm_eplus_bp_deg = $&pm_eplus_bp"
if pm < pmmin
  let pmmin = pm
end
* eminus_bp
meas tran s0_eminus_bp avg v(xeminus_bp.s) from=1.5m to=2m
meas tran s1_eminus_bp avg v(xeminus_bp.s) from=5.5m to=6m
meas tran sx_eminus_bp max v(xeminus_bp.s) from=2m to=6m
let os = (sx_eminus_bp - s1_eminus_bp) / (s1_eminus_bp - s0_eminus_bp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_eminus_bp = pm
echo "pm_eminus_bp_deg = $&pm_eminus_bp"
if pm < pmmin
  let pmmin = pm
end
* log_bp
meas tran s0_log_bp avg v(xlog_bp.s) from=1.5m to=2m
meas tran s1_log_bp avg v(xlog_bp.s) from=5.5m to=6m
meas tran sx_log_bp max v(xlog_bp.s) from=2m to=6m
let os = (sx_log_bp - s1_log_bp) / (s1_log_bp - s0_log_bp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_log_bp = pm
echo "pm_log_bp_deg = $&pm_log_bp"
if pm < pmmin
  let pmmin = pm
end
* exp_bp
meas tran s0_exp_bp avg v(xexp_bp.s) from=1.5m to=2m
meas tran s1_exp_bp avg v(xexp_bp.s) from=5.5m to=6m
meas tran sx_exp_bp max v(xexp_bp.s) from=2m to=6m
let os = (sx_exp_bp - s1_exp_bp) / (s1_exp_bp - s0_exp_bp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_exp_bp = pm
echo "pm_exp_bp_deg = $&pm_exp_bp"
if pm < pmmin
  let pmmin = pm
end
* eplus_lp
meas tran s0_eplus_lp avg v(xeplus_lp.s) from=1.5m to=2m
meas tran s1_eplus_lp avg v(xeplus_lp.s) from=5.5m to=6m
meas tran sx_eplus_lp max v(xeplus_lp.s) from=2m to=6m
let os = (sx_eplus_lp - s1_eplus_lp) / (s1_eplus_lp - s0_eplus_lp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_eplus_lp = pm
echo "pm_eplus_lp_deg = $&pm_eplus_lp"
if pm < pmmin
  let pmmin = pm
end
* eminus_lp
meas tran s0_eminus_lp avg v(xeminus_lp.s) from=1.5m to=2m
meas tran s1_eminus_lp avg v(xeminus_lp.s) from=5.5m to=6m
meas tran sx_eminus_lp max v(xeminus_lp.s) from=2m to=6m
let os = (sx_eminus_lp - s1_eminus_lp) / (s1_eminus_lp - s0_eminus_lp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_eminus_lp = pm
echo "pm_eminus_lp_deg = $&pm_eminus_lp"
if pm < pmmin
  let pmmin = pm
end
* log_lp
meas tran s0_log_lp avg v(xlog_lp.s) from=1.5m to=2m
meas tran s1_log_lp avg v(xlog_lp.s) from=5.5m to=6m
meas tran sx_log_lp max v(xlog_lp.s) from=2m to=6m
let os = (sx_log_lp - s1_log_lp) / (s1_log_lp - s0_log_lp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_log_lp = pm
echo "pm_log_lp_deg = $&pm_log_lp"
if pm < pmmin
  let pmmin = pm
end
* exp_lp
meas tran s0_exp_lp avg v(xexp_lp.s) from=1.5m to=2m
meas tran s1_exp_lp avg v(xexp_lp.s) from=5.5m to=6m
meas tran sx_exp_lp max v(xexp_lp.s) from=2m to=6m
let os = (sx_exp_lp - s1_exp_lp) / (s1_exp_lp - s0_exp_lp)
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let pm_exp_lp = pm
echo "pm_exp_lp_deg = $&pm_exp_lp"
if pm < pmmin
  let pmmin = pm
end
echo "pm_min_deg = $&pmmin"
quit 0
.endc
.end
