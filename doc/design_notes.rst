Design notes
============

Each note records a design failure met while the channel was built, with its cause and the fix that the
design now carries. Figures name the run that made them.

The lv nmos cannot mirror picoamperes
-------------------------------------

The first current sinks were lv nmos diodes and legs. The kit's long lv nmos is close to depletion: a 5/5 um
device carries 0.94 nA at VGS = 0 at tt, and even a 0.15/20 um device carries 300 pA at VGS = 0 at ff, 50 C
(single-device sweeps at VDS 0.2 V, gamma.tables). A diode at 300 pA would need a negative VGS. Every
picoampere mirror and sink is therefore a thick-oxide hv device (hv nmos 5/5 um for I0, 0.5/5 um for I0_lp,
hv pmos for the sources). The hv gates also remove the gate leakage of the thin oxide from the bias lines.
Only the exponential devices, which must be lv, stay thin-oxide.

The flipped follower needs a high-VT feedback device
----------------------------------------------------

Every E cell holds the shared source of its two lv pmos with a flipped voltage follower. The input device
stays saturated only if the feedback pmos has a VSG at least 0.1 V above its own VSD. The feedback device is
a narrow, long lv pmos (0.3/10 um, 0.15/20 um at I0_lp), and the source node sits one wide-diode drop (Vx,
lv pmos 10/1 um) below vdd. The bias block makes vdc as vdd less Vx less the VSG of a replica of the input
device, so every cell sees the same shared-source level.

The DC operating point falls into a collapsed state
---------------------------------------------------

A plain `op` of the whole channel fails through Newton, gmin stepping and source stepping, and ngspice's
transient op then returns a collapsed state (the band-pass output near ground, ibp at several nA, the core
nearly off). A log-domain state far from vdc carries an exponentially large or small current and recovers
only at a rate set by I0 and the capacitor, so the low-pass takes more than 0.5 s at tt.

Newton does converge when it starts near the working state. An earlier note here said that it fails from a
settled transient state, which was wrong: with a `.nodeset` on every circuit node taken from the last
point of a 50 ms `uic` transient, `op` converges in one call at tt in 0.03 s, with the bias nodes within
10 uV of the transient's end. Every channel bench therefore takes its operating point in three steps
(gamma.bench, Channel.settle):

1. The bias blocks alone are powered up through a 10 us supply ramp, and their vdc, vdc_lp and I0 are read
   after 30 ms.
2. The channel deck starts every state capacitor at its level (.ic on the internal node of each cap_cmim,
   because the kit's 55 mOhm series resistor lets the outer node follow an internal node that starts at
   0 V) and runs a settling transient with `uic`.
3. The same deck is loaded again with a `.nodeset` on every circuit node from the transient's last point,
   and `op` runs. A point reached through gmin stepping, source stepping or the transient op is refused,
   and so is a point whose core current is not above 1 nA, whose vdc is more than 10 mV from the bias
   blocks' own, or whose ibp is not within 0.5 to 2 times I0. The transient's end and the point must agree
   on the bias nodes within 1 mV, which shows that the two loads drew the same mismatch sample.

If Newton fails after 50 ms of settling, the transient is run again for 0.2 s and then 0.6 s. Two of ten
tt mismatch samples needed the longer settling in the first channel run on this scheme.

AC sweeps, `.noise` and the tone transients all start from this point, so the trim reads AC sweeps of the
test port and the noise row has a figure. The temperature of each analysis is set with `option temp` and
the supply and trim pins with `alter`, so the deck text is the same at every condition of a run.

The trim reads AC sweeps
------------------------

The first cut read step responses of the test port ibp, because it had no operating point, and needed
120 ms of waiting after each code change. Each trim sweep is now an AC sweep of i(vmibp) from 10 to 320 Hz
at 60 points a decade. The fit takes 0.6 to 1.7 times the phase-zero frequency, where the input node's and
the expanders' parasitic poles still leave the response within a few percent of a biquad.

The bias state stalled the time step
------------------------------------

The first bias-state run started the bias blocks with `uic` at reltol 1e-5, with the trim pins on their
own sources. At ss with the bcs resistor and capacitor corners the time step collapsed at 0.13 ms on a
trim pin's branch current. The bias blocks are now powered up through the same 10 us ramp as the startup
bench, with the pins tied to the rails and reltol 1e-4, which is ample for the vdc and I0 checks.

The 10 Hz output needs a silent transient as its reference
----------------------------------------------------------

The zero-input output of the operating point and the mean of a silent tone transient of 0.36 s differ by
0.004 pA at tt, the Newton tolerance of the point against the transient's own error. That is 0.1% of the
50 Hz outputs but 2.6% of the 0.16 pA output at 10 Hz. The selectivity bench therefore subtracts the mean
of a silent transient of the same length and tolerances, and the channel bench keeps the point's value.

Newton needs 25 iterations a point at reltol 1e-5
-------------------------------------------------

With reltol 1e-5, vntol 1e-7 and abstol 1e-17 A the whole channel needs about 25 Newton iterations a time
point against 3.3 at reltol 1e-4, which makes a tone bench ten times slower (a 50 ms transient at tt, 37.7 s
against 3.3 s). The tone benches therefore run at reltol 1e-4, which departs from the numerical-floor rule of the Gamma channel architecture (Budgets),
reltol 1e-5. The floor run (make floor, reltol 1e-5 and a 2 us step) is what must show that the
figures do not move, and it has not been run yet.

Small gates on the low-pass nodes latch the low-pass
----------------------------------------------------

Shrinking the low-pass exponential devices from 0.5/50 um to 0.15/15 um, to cut thin-oxide gate leakage on
the 30 pA nodes, left the low-pass output at 0.11 V with 15 nA at iout, and the state held through a 0.3 s
transient at tt. The 0.5/50 um devices were restored. Gate leakage on the I0_lp nodes is still to be
measured at ff, 50 C and 0.8 V.

Narrow devices do not scale by width
------------------------------------

The first pedestal was one hv nmos of 1.67/5 um beside the 0.5/5 um I0_lp unit, meant as 3.33 units. The
reference copy built the same way gave 88 pA in place of 120 pA at tt, because the narrow-width effect does
not scale a 0.5 um device. The pedestal is now four repeated 0.5/5 um units and the reference five.

The low-pass loop fixtures stop at power-up
-------------------------------------------

The loops deck drives each E cell, compressor and expander alone from the bias blocks, and steps its input
gate by 1 mV to read the phase margin from the overshoot of the shared source. Every fixture built with the
low-pass sizes (30 pA) stopped within 0.5 ms of the start with "timestep too small" on the source that drives
its input gate, whether that source was a plain voltage source or a controlled one, and whichever low-pass
fixture came last. The deck now holds the band-pass fixtures only, and the low-pass loops stand open in
signoff/pending.
