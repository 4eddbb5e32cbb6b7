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

ngspice's Newton iteration, gmin stepping and source stepping all fail on the whole channel, and its
pseudo-transient returns a state in which the state capacitors sit near ground or near vdd. A log-domain
state far from vdc carries an exponentially large or small current and recovers only at a rate set by I0 and
the capacitor, so the low-pass takes more than 0.5 s at tt. Newton also fails when it starts from a settled
transient state. The benches therefore use no operating point at all. Every channel bench is one transient
with `uic`, whose state capacitors start at levels taken from a short run of the bias blocks alone (vdc for
the band-pass, vdc_lp and vdc_lp less n UT ln 5 for the low-pass), and which is paused with ngspice's stop
and resume wherever the bench must read it or change a trim pin. The ICs go on the internal node of each
cap_cmim, because the kit's 55 mOhm series resistor lets the outer node follow an internal node that starts
at 0 V. AC sweeps and .noise need an operating point, so the trim reads step responses (below) and the noise
row stays open.

The same hazard applies to a real power-up. Started from 0 V on every capacitor, the low-pass of the tt
channel still carried 200 pA at iout after 0.4 s. A power-up precharge of the state capacitors is not built
yet and is listed in signoff/pending.

The trim reads step responses
-----------------------------

Each trim sweep is the response of the test port ibp to a 20 pA input step with a 100 us edge, turned into a
complex response from 20 to 125 Hz by differentiating input and output on one grid (gamma.response). Below
20 Hz the record is too short and above 125 Hz the input node and the expanders add about 10 degrees of lag,
which a biquad fit cannot follow within its 5% residual. The first corner runs read the sweep 50 ms after a
code change and failed the fit with 15% to 18% residual, because a code change moves I0 by up to 40% and the
band-pass was still ringing on it. The sweep now waits 120 ms.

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
