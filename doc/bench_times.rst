Bench times
===========

The times below come from the clean-clone CI run of commit 64a6e78 on this 8-core machine (2026-12-24,
started 23:55 UTC, empty HOME, plain PATH, `CI=true bash .ci/run`). Only file edits ran beside it. Each
ngspice run uses one thread, and signoff runs eight benches side by side, so a run's wall time is close to
its CPU time. A run's time is the span between the first and the last time stamp of the files in its run
folder under build/signoff/gamma_channel/spec.

.. list-table:: signoff run signoff/gamma_channel.toml, spec check
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run (least, median, most)
     - Sum of runs
     - What sets it
   * - channel
     - 33 (three corners, the plain run and ten mismatch samples at each)
     - 67, 90, 130 s
     - 50.6 min
     - trim sweeps, then a silent record and two tone transients at the 40 us step
   * - bandpass
     - 18 (six conditions at each of three corners)
     - 43, 66, 88 s
     - 20.8 min
     - trim sweeps, then an AC sweep, `.noise` and the headroom judge at the run's conditions
   * - selectivity
     - 3
     - 155, 166, 183 s
     - 8.4 min
     - the 50 Hz pair of 0.3 s and the 10 Hz pair of 0.5 s at reltol 1e-5; at fast_hot the 10 Hz pair
       missed its first point at 1e-5 and ran again at 1e-4 (183 s)
   * - model
     - 3
     - 90, 98, 117 s
     - 5.1 min
     - trim sweeps, a 0.5 s tone of the transistor channel (29 to 33 s of CPU), the block sweeps, then the
       model in a process of its own (under 1 s)
   * - thd
     - 3
     - 89, 98, 110 s
     - 5.0 min
     - trim, then one tone transient of the test port at a 20 us step
   * - trimlaw
     - 3
     - 6, 23, 69 s
     - 1.6 min
     - operating points of the bias blocks alone over all 128 codes
   * - loops
     - 3
     - 28, 28, 31 s
     - 1.4 min
     - two AC sweeps for each of the follower loops
   * - power
     - 3
     - 24, 24, 27 s
     - 1.3 min
     - the operating point at mid-code, before trim
   * - leakage
     - 3
     - 19, 25, 28 s
     - 1.2 min
     - the operating point at mid-code and the gate currents of the I0_lp chain's nodes
   * - startup
     - 6
     - 2, 2, 4 s
     - 0.3 min
     - the bias blocks alone, two supply ramps

The spec check took 95.6 CPU minutes, within the 100 that the sign-off time asks of it. The previous
record, the clean-clone CI run of commit 47a381f, gave 164 minutes, and the review of the margins landing
measured 122 (Design review, F3). Three changes between those runs and this one were each shown by
`make floor` to move no figure by more than a tenth of its tolerance (Numerical floor, The floor run of
commit 7ec6ca1):

1. The headroom bench is gone: the band-pass bench judges the headroom at its own operating points, from
   the netlists that it simulated (commit e159983). The headroom bench took 18.9 CPU minutes in the run
   of commit 47a381f and 9.5 in the run that the review measured.
2. A deck's nodes are listed from a 2 ns uic transient before an operating point, since an operating point
   of the channel falls through every one of ngspice's fallbacks before it makes a plot (commit a2e9ebb).
3. The device totals of a noise spectrum are found in one pass over its generator names (commit 4e05c68).

.. list-table:: Whole CI run
   :header-rows: 1

   * - Part
     - Wall time
   * - Debian packages, virtual environment and tools check, pytest (299 tests, 5 s), model and band-pass
       layout
     - under 1 min
   * - signoff run signoff/bandpass.toml: DRC 8 s, LVS 2 s, extraction 2 s, spec 10 s, faults 38 s
     - about 1 min
   * - signoff run signoff/gamma_channel.toml: spec 733 s, faults 99 s (both planted circuit faults)
     - about 14 min
   * - whole `.ci/run`
     - 921 s (15.4 min)

The whole run used 6164 s of user and 81 s of system CPU time (104.1 CPU minutes, GNU time), within the
200 CPU minutes and the 30 minutes on 8 cores of the budget. On two cores the 95.6 CPU minutes of the spec
check alone would take about 48 minutes. The figures CI run of commit 65eccbb, the same work without the
selectivity bench's fallback, took 886 s; its spec check stopped with no rejection_10hz value at fast_hot
(Design notes, A tighter reltol missed a tone's first point). Between those two runs the sum of one
bench's runs moved by 5 to 20 % (channel 48.2 and 50.6 min, band-pass 17.4 and 20.8 min), with the same
figures.
