Device operating points
=======================

This record describes the channel of an earlier landing, with the six-bit trim at code 26 and the
0.5/50 um exponential devices of the low-pass path. The channel of the CI run of commit 64a6e78 trims to
code 66 at tt, with I0 = 300.9 pA and I0_lp = 30.06 pA (model bench), and its low-pass path uses
0.25/25 um devices, a size that the gm/ID table does not sweep; the table below was not run again for it.
The size of every device of this landing and its reason stand beside it in circuits/.

Every device was sized from the gm/ID tables in doc/gmid_table.csv, which `make tables` sweeps in ngspice
(one device per run, source tied to bulk, |VDS| 0.2 V, source current) and gamma.tables reads. The table
below gives the slope factor n and the gate drive at the two bias currents of the channel, I0 = 283 pA and
I0_lp = 28.3 pA (the nominal tt channel at its trimmed code 26, channel bench in the work tree, whose
operating point carries 28.3 pA in each I0_lp unit), read through `Table.lookup` at tt 27 C, ss 0 C and
ff 50 C. VGS is VSG for the pmos. The table holds only the sizes that it sweeps; the squarer's 3/30 um
exponential devices and the 28/14 um copy are not in it.

.. list-table::
   :header-rows: 1

   * - Device (W/L in um)
     - Role
     - Current
     - VGS tt / ss / ff (V)
     - n tt / ss / ff
   * - lv pmos 2/20
     - exponential devices of the band-pass path and the core
     - I0
     - 0.222 / 0.297 / 0.146
     - 1.216 / 1.211 / 1.223
   * - lv pmos 0.5/50
     - exponential devices of the low-pass path
     - I0_lp
     - 0.216 / 0.295 / 0.134
     - 1.209 / 1.203 / 1.218
   * - hv nmos 10/10
     - I0 sinks and legs
     - I0
     - 0.329 / 0.420 / 0.240
     - 1.379 / 1.371 / 1.387
   * - hv nmos 4/40
     - I0_lp sinks, legs and pedestal units
     - I0_lp
     - 0.325 / 0.417 / 0.236
     - 1.380 / 1.371 / 1.388
   * - hv pmos 24/6
     - follower feedback devices at I0
     - I0
     - 0.383 / 0.491 / 0.282
     - 1.552 / 1.544 / 1.558
   * - hv pmos 6/5
     - follower feedback devices of LOG_lp and EXP_out
     - I0_lp
     - 0.338 / 0.450 / 0.234
     - 1.564 / 1.555 / 1.573
   * - hv pmos 7/35
     - I0_lp sources and reference units
     - I0_lp
     - 0.413 / 0.519 / 0.315
     - 1.546 / 1.540 / 1.551
   * - hv nmos 56/14
     - the squarer's subtracting mirror
     - 2 I0^2/I_sq, 529 pA
     - 0.298 / 0.392 / 0.207
     - 1.385 / 1.376 / 1.396

The two lv pmos sizes hold the same current density, so their n agree within 1%, which the squarer and the
low-pass need because n cancels only between devices of one density. With n = 1.216 and UT = 25.85 mV at
27 C, f0 = 50 Hz needs I0 = 2 pi 50 n UT sqrt(C1 C2) = 277 pA; the trimmed I0 of the nominal tt channel is
283 pA at code 26, 2% above that. The parasitic capacitance of the extracted core and the input node's
parasitic pole can both move f0; which of them sets the 2% was not separated.
