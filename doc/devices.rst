Device operating points
=======================

Every device was sized from the gm/ID tables in doc/gmid_table.csv, which `make tables` sweeps in ngspice
(one device per run, source tied to bulk, |VDS| 0.2 V, source current) and gamma.tables reads. The table
below gives the slope factor n and the gate drive at the two bias currents of the channel, I0 = 277 pA and
I0_lp = 27.7 pA (the bias_tt deck at tt, code 32), read through `Table.lookup` at tt 27 C, ss 0 C and
ff 50 C. VGS is VSG for the pmos.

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
     - 0.221 / 0.296 / 0.145
     - 1.216 / 1.211 / 1.223
   * - lv pmos 0.5/50
     - exponential devices of the low-pass path
     - I0_lp
     - 0.216 / 0.295 / 0.133
     - 1.208 / 1.202 / 1.218
   * - hv nmos 5/5
     - I0 sinks
     - I0
     - 0.337 / 0.428 / 0.249
     - 1.375 / 1.366 / 1.383
   * - hv nmos 0.5/5
     - I0_lp sinks
     - I0_lp
     - 0.352 / 0.444 / 0.264
     - 1.355 / 1.347 / 1.362

The two lv pmos sizes hold the same current density, so their n agree within 1%, which the squarer and the
low-pass need because n cancels only between devices of one density. With n = 1.216 and UT = 25.85 mV at
27 C, f0 = 50 Hz needs I0 = 2 pi 50 n UT sqrt(C1 C2) = 277 pA, which is what the trim returns at tt (code 33).
The squarer's scale current is 1.07 I0, so the mean output for a 100 pA tone is about 16.9 pA at that I0 (15.6 pA measured by the channel bench at tt on the schematic).
