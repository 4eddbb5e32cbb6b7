Bench times
===========

The times below are wall-clock times of single runs inside one whole sign-off run on this 8-core machine,
with eight runs side by side, each ngspice on one thread, so each is close to the CPU time of its run. They
come from the time stamps of the run folders under build/signoff/gamma_channel/spec of the sign-off run of
the landing named in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole sign-off
     - Time of one run
     - What sets it
   * - bandpass
     - 18 (six conditions at each of three corners)
     - 57 s at tt, 79 s where a second deck runs at other conditions
     - 1.11 s of transient at a 50 us step for the trim, and 0.47 s more away from 27 C and 0.7 V
   * - channel
     - 33 (three corners, ten mismatch samples each and the plain run)
     - 305 to 360 s
     - 2.23 s of transient at the 20 us tone step, about 110 000 time points
   * - selectivity
     - 3
     - 352 s
     - 2.37 s of transient at the 20 us tone step
   * - power
     - 3
     - 15 s
     - 0.35 s at a 100 us step
   * - startup
     - 6
     - 2 to 5 s
     - the bias blocks alone
   * - thd
     - 3
     - about 60 s
     - 0.3 s at the 20 us step
   * - loops
     - 3
     - several minutes
     - 12 ms at a 2 us step, four fixtures

The whole sign-off run took 1883 s of wall time in the work tree and 1618 s in the clean-clone CI run of
this landing (the spec check, after 6 s of pytest), about 27 to 31 minutes, at the 30-minute aim
on eight cores. On two cores it would take about four times as long. The channel bench is the biggest cost, at about 33 runs of 5 to 6 minutes. Each of its tone
transients holds about 0.36 s at the 20 us step, which is within the 75 s of CPU that the budget of the Gamma channel architecture (Budgets) allows for one
tone transient, but the trim segments ahead of the tones take as long again.
