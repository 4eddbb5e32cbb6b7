Bench times
===========

The times below come from the clean-clone CI run of commit 47a381f on this 8-core machine (2026-12-24,
started 02:05 UTC, empty HOME, `CI=true bash .ci/run`). Only file edits ran beside it. Each ngspice run
uses one thread, and signoff runs eight benches side by side, so a run's wall time is close to its CPU
time. A run's time is the span between the first and the last time stamp of the files in its run folder
under build/signoff/gamma_channel/spec.

.. list-table:: signoff run signoff/gamma_channel.toml, spec check
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run (least, median, most)
     - Sum of runs
     - What sets it
   * - channel
     - 33 (three corners, the plain run and ten mismatch samples at each)
     - 105, 163, 233 s
     - 87.8 min
     - trim sweeps, then a 0.1 s and two 0.36 s tone transients at the 20 us step
   * - bandpass
     - 18 (six conditions at each of three corners)
     - 35, 71, 209 s
     - 24.9 min
     - trim sweeps, then an AC sweep and `.noise` at the run's conditions
   * - headroom
     - 12 (four conditions at each corner)
     - 45, 71, 202 s
     - 18.9 min
     - trim, then the operating point at each condition
   * - selectivity
     - 3
     - 225, 250, 389 s
     - 14.4 min
     - four transients of 0.36 and 0.5 s, the 10 Hz pair at reltol 1e-5
   * - model
     - 3
     - 131, 169, 240 s
     - 9.0 min
     - trim sweeps, a 1 s tone of the transistor channel (91 to 96 s of CPU), the block sweeps, then the
       model in a process of its own (under 1 s)
   * - thd
     - 3
     - 64, 99, 168 s
     - 5.5 min
     - trim, then one tone transient of the test port
   * - loops
     - 3
     - 16, 19, 49 s
     - 1.4 min
     - two AC sweeps for each of the 20 follower loops
   * - power
     - 3
     - 10, 34, 36 s
     - 1.3 min
     - the operating point at mid-code, before trim
   * - startup
     - 6
     - 2, 2, 3 s
     - 0.2 min
     - the bias blocks alone, two supply ramps
   * - trimlaw
     - 3
     - 2, 6, 6 s
     - 0.2 min
     - 64 operating points of the bias blocks alone

.. list-table:: Whole CI run
   :header-rows: 1

   * - Part
     - Wall time
   * - pip install and tools check, pytest (238 tests, 5 s), model and band-pass layout
     - under 1 min
   * - signoff run signoff/bandpass.toml: DRC 8 s, LVS 1 s, extraction 1 s, spec 38 s, faults 46 s
     - about 1.5 min
   * - signoff run signoff/gamma_channel.toml: spec 1328 s, faults 199 s (both planted circuit faults)
     - about 25.5 min
   * - whole `.ci/run`
     - 1636 s (27.3 min)

The channel bench is the biggest cost: 87.8 of the 164 CPU minutes of the spec check, because it runs at
every corner with ten mismatch samples each. The model bench added 9 CPU minutes, and its fault, which
reruns model_agreement at every corner in a copy of the project, runs in the 199 s of the faults check
together with the start-up fault. The whole run is within the 30 minutes on 8 cores of the budget, with
2.7 minutes to spare. On two cores the 164 CPU minutes of the spec check alone would take about 82
minutes.

The earlier clean-clone CI runs, of commits 4acbdcf (1448 s), 2850a2b (1237 s) and 5945d08 (1276 s), had
no model bench and the 30/30 um LOG_lp capacitor. The time of one run of the same bench varies by about a
sixth between two CI runs of the same work.
