* gamma channel power at mid-code
.include circuits/squarer.sp
.include circuits/bandpass.sp
.include circuits/lowpass.sp
.include circuits/gamma_channel.sp
.param vdd=0.7
.options reltol=1e-4 vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear

* supply through a real source impedance
vsup sup 0 dc {vdd}
rsup sup vdd 100

* channel at code 32
xdut vdd 0 in iout ibp iref t0 t1 t2 t3 t4 t5 gamma_channel
vt5 t5s 0 dc {vdd}
rt5 t5s t5 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* electrode amplifier output, silent
rsrc in 0 100g
csrc in 0 1p

* next-stage loads with ammeters
xiout iout iout iout_m 0 sg13_lv_nmos w=5u l=10u
vmiout iout_m 0 0
xibp ibp ibp ibp_m 0 sg13_lv_nmos w=5u l=10u
vmibp ibp_m 0 0
xiref iref iref iref_m 0 sg13_lv_nmos w=5u l=10u
vmiref iref_m 0 0

* state capacitors start at their typical levels below the supply, because a log-domain state that
* starts at ground carries an exponentially large current and recovers only over seconds
.ic v(xdut.xbp.xc1_00.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_01.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_02.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_03.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_04.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_05.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_06.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_07.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_08.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_09.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_10.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_11.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_12.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_13.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_14.1)={vdd-0.3096}
.ic v(xdut.xbp.xc1_15.1)={vdd-0.3096}
.ic v(xdut.xbp.xc2_00.1)={vdd-0.3096}
.ic v(xdut.xbp.xc2_01.1)={vdd-0.3096}
.ic v(xdut.xbp.xc2_02.1)={vdd-0.3096}
.ic v(xdut.xbp.xc2_03.1)={vdd-0.3096}
.ic v(xdut.xlp.xc1.1)={vdd-0.2978}
.ic v(xdut.xlp.xc2.1)={vdd-0.3476}

.control
set num_threads=1
save v(vdd) v(xdut.xcore.r) i(vsup) i(vmiout) i(vmiref)
tran 100u 0.35 0 100u uic
if length(time) < 2
  quit 1
end
let tend = time[length(time)-1]
if tend < 0.3499
  echo "transient stopped early"
  quit 1
end

* check the bias core before any figure
let core = (v(vdd) - v(xdut.xcore.r)) / 21e6
let core_end = core[length(core)-1]
if core_end < 1e-9
  echo "bias core current is not above 1 nA"
  quit 1
end

* average over the last 100 ms, after the filters have settled
let psup = -i(vsup) * v(vdd)
meas tran pavg avg psup from=0.25 to=0.35
meas tran iout0 avg i(vmiout) from=0.25 to=0.35
meas tran iref0 avg i(vmiref) from=0.25 to=0.35
let power = pavg * 1e9
let zero = iout0 * 1e12
let refout = iref0 * 1e12
let corena = core_end * 1e9
echo "power_nw = $&power"
echo "zero_out_pretrim_pa = $&zero"
echo "iref_pretrim_pa = $&refout"
echo "core_na = $&corena"
quit 0
.endc
.end
