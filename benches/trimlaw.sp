* Trim law of the bias blocks over all 128 codes

.param vdd=0.7
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/bias_core.sp
.include circuits/bias_trim.sp
.include circuits/bias_mirrors.sp
.options abstol=1e-17 gmin=1e-15 reltol=1e-5 vntol=1e-7 itl1=2000

* Supply through its source resistance
vsup vsup 0 dc {vdd}
rsup vsup vdd 100

* Trim pins, recoded by alter
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0

* Bias chain with an ammeter on the trimmed current
xcore vdd 0 vbpc vx bias_core
xtrim vdd 0 vbpc t0 t1 t2 t3 t4 t5 t6 itrim bias_trim
vmtrim itrim vbn dc 0
xmir vdd 0 vbn vx vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors

* Guide Newton to the running core
* From the zero guess Newton falls through to a transient op that ends off any solution, so every
* node of the chain gets a guess near the running state at any corner.
.nodeset v(vbpc)={vdd - 0.3} v(xcore.nb)=0.35 v(xcore.r)={vdd - 0.05} v(xcore.nst)=0 v(vx)={vdd - 0.13}
.nodeset v(xtrim.nd)=0.4 v(xtrim.vu)={vdd - 0.3} v(itrim)=0.4 v(vbn)=0.4

.control
set num_threads=1
save v(vsup) i(vmtrim) @n.xcore.xpa.nsg13_lv_pmos[ids]

* Keep the law in constant vectors, because each op makes a new plot
let law = vector(128)
let cores = vector(128)

* Read the pin level from the supply source
op
let level = v(vsup)
set supply = "$&level"

* Step through every code
echo "trimlaw: operating point at each of 128 codes"
set code = 0
while $code < 128
  let level = $supply * (floor($code / 1) - 2 * floor($code / 2))
  alter vt0 dc = $&level
  let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vt1 dc = $&level
  let level = $supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vt2 dc = $&level
  let level = $supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vt3 dc = $&level
  let level = $supply * (floor($code / 16) - 2 * floor($code / 32))
  alter vt4 dc = $&level
  let level = $supply * (floor($code / 32) - 2 * floor($code / 64))
  alter vt5 dc = $&level
  let level = $supply * (floor($code / 64) - 2 * floor($code / 128))
  alter vt6 dc = $&level
  op
  let law[$code] = abs(i(vmtrim))
  let cores[$code] = abs(@n.xcore.xpa.nsg13_lv_pmos[ids])
  let next = $code + 1
  set code = "$&next"
end

* Reduce the law to steps and ends
let mid = law[64]
let steps = (law[1,127] - law[0,126]) / mid
let step_max_pct = 100 * vecmax(abs(steps))
let step_min_pct = 100 * vecmin(steps)
let own_steps = (law[1,127] - law[0,126]) / law[0,126]
let step_own_max_pct = 100 * vecmax(abs(own_steps))
let low_end = law[0] / mid
let high_end = law[127] / mid
let mid_na = 1e9 * mid
let core_na = 1e9 * vecmin(cores)
echo "trimlaw: core current at least $&core_na nA, mid-code trim current $&mid_na nA"
print law cores > trimlaw_codes.txt

* Print only from a running core
if vecmin(cores) > 1e-9
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "step_own_max_pct = $&step_own_max_pct"
  echo "low_end = $&low_end"
  echo "high_end = $&high_end"
  echo "mid_code_na = $&mid_na"
else
  echo "trimlaw: bias core current is not above 1 nA at every code"
end
.endc

.end
