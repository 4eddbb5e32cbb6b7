Bench times
===========

The times below come from the clean-clone CI run of commit 4acbdcf on this 8-core machine (2026-12-23,
started 22:03 UTC, empty HOME, `CI=true bash .ci/run`). Nothing else ran on
the machine during it. Each ngspice run uses one thread, and signoff runs eight benches side by side, so a
run's wall time is close to its CPU time. A run's time is the span between the first and the last time
stamp of the files in its run folder under build/signoff/gamma_channel/spec.

.. list-table:: signoff run signoff/gamma_channel.toml, spec check
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run (least, median, most)
     - Sum of runs
     - What sets it
   * - channel
     - 33 (three corners, the plain run and ten mismatch samples at each)
     - 111, 147, 203 s
     - 81.5 min
     - trim sweeps, then a 0.1 s and two 0.36 s tone transients at the 20 us step
   * - bandpass
     - 18 (six conditions at each of three corners)
     - 37, 66, 115 s
     - 21.5 min
     - trim sweeps, then an AC sweep and `.noise` at the run's conditions
   * - selectivity
     - 3
     - 249, 300, 314 s
     - 14.4 min
     - four transients of 0.36 and 0.5 s, the 10 Hz pair at reltol 1e-5
   * - headroom
     - 12 (four conditions at each corner)
     - 49, 74, 89 s
     - 13.5 min
     - trim, then the operating point at each condition
   * - thd
     - 3
     - 76, 92, 122 s
     - 4.8 min
     - trim, then one tone transient of the test port
   * - loops
     - 3
     - 19, 19, 56 s
     - 1.6 min
     - two AC sweeps for each of the 20 follower loops
   * - power
     - 3
     - 8, 8, 41 s
     - 0.9 min
     - the operating point at mid-code, before trim
   * - startup
     - 6
     - 2, 3, 4 s
     - 0.3 min
     - the bias blocks alone, two supply ramps
   * - trimlaw
     - 3
     - 1, 6, 6 s
     - 0.2 min
     - 64 operating points of the bias blocks alone

.. list-table:: Whole CI run
   :header-rows: 1

   * - Part
     - Wall time
   * - pip install and tools check, pytest (215 tests, 5 s), band-pass layout
     - under 1 min
   * - signoff run signoff/bandpass.toml: DRC 9 s, LVS 2 s, extraction 2 s, spec 46 s, faults 55 s
     - about 2 min
   * - signoff run signoff/gamma_channel.toml: spec 1058 s, faults 259 s
     - about 22 min
   * - whole `.ci/run`
     - 1448 s (24.1 min)

The channel bench is the biggest cost: 81.5 of the 138 CPU minutes of the spec check, because it runs at
every corner with ten mismatch samples each. The faults check of gamma_channel, which plants the startup
fault in a copy of the project, took 259 s. The whole run is within the 30 minutes on 8 cores of the
budget. On two cores the 138 CPU minutes of the spec check alone would take about 70 minutes.

The clean-clone CI run of commit 2850a2b (started 22:39 UTC, the run whose tables the README shows), with
the same benches and the same figures, took 1237 s (20.6 min): spec 912 s and faults 219 s in
gamma_channel, spec 37 s and faults 50 s in bandpass. Its channel runs took 105 to 168 s, 71.9 minutes
in sum, so the time of one run varies by about a sixth between two runs of the same work.
