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

ngspice's Newton iteration, gmin stepping and source stepping all fail on the whole channel, and its default
pseudo-transient of 10 us returns a state in which the band-pass capacitors sit near ground. A log-domain
state far below vdc carries an exponentially large current, and it recovers only at a rate set by I0 and the
capacitor, about 0.1 s for the band-pass and 0.5 s for the low-pass at tt. The command benches take their
first operating point from an 800 ms pseudo-transient and every later one from the previous solution. The
same hazard applies to a real power-up, which the power bench runs from 0 V and records after 0.25 s.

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
