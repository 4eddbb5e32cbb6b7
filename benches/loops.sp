* flipped-follower loops, phase margin from the closed-loop step response
.include circuits/bias_core.sp
.include circuits/bias_trim.sp
.include circuits/bias_mirrors.sp
.include circuits/eplus.sp
.include circuits/eminus.sp
.include circuits/log_compressor.sp
.include circuits/exp_expander.sp
.param vdd=0.7
.options reltol=1e-4 vntol=1e-7 abstol=1e-15 gmin=1e-15 method=gear

* supply and bias at code 32
vsup sup 0 dc {vdd}
rsup sup vdd 100
xcore vdd 0 vbpc vx bias_core
xtrim vdd 0 vbpc 0 0 0 0 0 vdd itrim bias_trim
xmir vdd 0 itrim vx vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* 1 mV step with a 1 us edge on each loop's input, riding on the bias level
vst st 0 pwl(0 0 8m 0 8.001m 1m)

* eplus_bp
e1 vp1 st vdc 0 1
xeplus_bp vdd 0 vp1 vdc ho1 vbn eplus
xho1 ho1 ho1 0 0 sg13_lv_nmos w=5u l=10u

* eminus_bp
e2 vp2 st vdc 0 1
xeminus_bp vdd 0 vp2 vdc ho2 vbn eminus
xho2 ho2 ho2 vdd vdd sg13_hv_pmos w=5u l=5u

* log_bp
e3 vp3 st vdc 0 1
xlog_bp vdd 0 in3 vp3 vbn log_compressor
cin3 in3 0 1p

* exp_bp
e4 vp4 st vdc 0 1
xexp_bp vdd 0 vdc vp4 vbn ho4 exp_expander
xho4 ho4 ho4 0 0 sg13_lv_nmos w=5u l=10u





.control
set num_threads=1
save v(xeplus_bp.s) v(xeminus_bp.s) v(xlog_bp.s) v(xexp_bp.s) v(vdd) v(xcore.r)
tran 2u 12m 0 2u uic
let tend = time[length(time)-1]
if tend < 11.999e-3
  echo "transient stopped early"
  quit 1
end
let core = (v(vdd) - v(xcore.r)) / 21e6
if core[length(core)-1] < 1e-9
  echo "bias core current is not above 1 nA"
  quit 1
end
let pmmin = 90
let valid = 1
* eplus_bp
meas tran s0_eplus_bp avg v(xeplus_bp.s) from=7.5m to=8m
meas tran s1_eplus_bp avg v(xeplus_bp.s) from=11.5m to=12m
meas tran sx_eplus_bp max v(xeplus_bp.s) from=8m to=12m
let os = (sx_eplus_bp - s1_eplus_bp) / (s1_eplus_bp - s0_eplus_bp)
* An overshoot larger than the step is edge feedthrough, not a second-order loop
if os > 0.9
  echo "loops: eplus_bp overshoot $&os of the step is not a loop response"
  let valid = 0
else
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
end
* eminus_bp
meas tran s0_eminus_bp avg v(xeminus_bp.s) from=7.5m to=8m
meas tran s1_eminus_bp avg v(xeminus_bp.s) from=11.5m to=12m
meas tran sx_eminus_bp max v(xeminus_bp.s) from=8m to=12m
let os = (sx_eminus_bp - s1_eminus_bp) / (s1_eminus_bp - s0_eminus_bp)
* An overshoot larger than the step is edge feedthrough, not a second-order loop
if os > 0.9
  echo "loops: eminus_bp overshoot $&os of the step is not a loop response"
  let valid = 0
else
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
end
* log_bp
meas tran s0_log_bp avg v(xlog_bp.s) from=7.5m to=8m
meas tran s1_log_bp avg v(xlog_bp.s) from=11.5m to=12m
meas tran sx_log_bp max v(xlog_bp.s) from=8m to=12m
let os = (sx_log_bp - s1_log_bp) / (s1_log_bp - s0_log_bp)
* An overshoot larger than the step is edge feedthrough, not a second-order loop
if os > 0.9
  echo "loops: log_bp overshoot $&os of the step is not a loop response"
  let valid = 0
else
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
end
* exp_bp
meas tran s0_exp_bp avg v(xexp_bp.s) from=7.5m to=8m
meas tran s1_exp_bp avg v(xexp_bp.s) from=11.5m to=12m
meas tran sx_exp_bp max v(xexp_bp.s) from=8m to=12m
let os = (sx_exp_bp - s1_exp_bp) / (s1_exp_bp - s0_exp_bp)
* An overshoot larger than the step is edge feedthrough, not a second-order loop
if os > 0.9
  echo "loops: exp_bp overshoot $&os of the step is not a loop response"
  let valid = 0
else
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
end
if valid > 0.5
  echo "pm_min_deg = $&pmmin"
end
quit 0
.endc
.end
