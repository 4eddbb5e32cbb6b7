* Bias core start-up

.param vdd=0.7 ramp_time=1e-5
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/bias_core.sp
.include circuits/bias_trim.sp
.include circuits/bias_mirrors.sp

* Keep abstol at 1 fA
* With the core stuck off every node sits at microvolts, and an abstol of 1e-17 A stalls the time step
* below a picosecond there, so the bench would never report the dead core.
.options abstol=1e-15 gmin=1e-15 reltol=1e-4 method=gear

* Ramp the supply through its source resistance
vsup vsup 0 pwl(0 0 {ramp_time} {vdd})
rsup vsup vdd 100

* Load vbpc with the full bias chain at mid-code 64
xcore vdd 0 vbpc vx bias_core
xtrim vdd 0 vbpc 0 0 0 0 0 0 vdd vbn bias_trim
xmir vdd 0 vbn vx vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

.control
set num_threads=1
save v(vdd) @n.xcore.xpa.nsg13_lv_pmos[ids]
echo "startup: supply ramp and 40 ms transient"
tran 20u 40m 0 20u

* Take the core current from the diode device
let core = abs(@n.xcore.xpa.nsg13_lv_pmos[ids])
let last = length(time) - 1
let final = core[last]
echo "startup: final core current $&final A"

* Find the last sample outside 10 % of the final value and interpolate to the band edge
let outside = abs(core - final) gt 0.1 * final
let index = vector(length(time))
let k = vecmax(outside * index)
let k1 = k + 1 - (k ge last)
let above = core[k] gt final
let edge = final * (0.9 + 0.2 * above)
let settle = time[k] + (time[k1] - time[k]) * (edge - core[k]) / (core[k1] - core[k] + 1e-30)
let start_ms = settle * 1e3
let end_time = time[last]
if end_time < 39.9e-3
  echo "startup: transient stopped early at $&end_time s"
  echo "run_incomplete = 1"
else
  if final > 1e-9
    echo "start_ms = $&start_ms"
  else
    echo "core_dead = 1"
  end
end
.endc

.end
