* band-pass distortion for a 100 pA tone at 50 Hz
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

* electrode amplifier output with a 100 pA tone
isig 0 in dc 0 sin(0 100p 50)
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
save v(vdd) v(xdut.xcore.r) i(vmibp)
tran 20u 0.3 0 20u uic
let tend = time[length(time)-1]
if tend < 0.2999
  echo "transient stopped early"
  quit 1
end
let core = (v(vdd) - v(xdut.xcore.r)) / 21e6
if core[length(core)-1] < 1e-9
  echo "bias core current is not above 1 nA"
  quit 1
end

* ten periods after 100 ms of settling go to the harmonic analysis
wrdata thd_ibp.txt i(vmibp)
quit 0
.endc
.end
