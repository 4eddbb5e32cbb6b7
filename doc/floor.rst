Numerical floor
===============

The tone benches run at reltol 1e-4 with a maximum step of 40 us since commit 6435ffd (gamma.bench,
OPTIONS and STEP; 20 us before it), where the numerical-floor budget of the Gamma channel architecture
(Budgets) sets reltol at most 1e-5; since commit 555e148 the selectivity bench runs its 10 Hz pair at 1e-5,
or at the run's own 1e-4 where a record of the pair misses its first point (Design notes, A tighter reltol
missed a tone's first point). The departure stands only where the floor run moves no figure by more than a
tenth of its tolerance (Design review, Review of the first cut, D7). The floor run is `make floor`: the
channel and selectivity benches at tt with reltol 1e-5 and a tenth of the step (benches/floor.toml,
GAMMA_FLOOR=1), nominal devices, extracted band-pass, the rest schematic.

Tolerance here is the half-width of a two-sided band of the specification (f0_trimmed 1.5 Hz,
energy_out_typ 3.35 pA, ratio_100_50 0.6) and the limit of the own row ref_offset (4 pA, a band of
-4 to 4 pA). The rejection row has a lower limit only, so its tolerance is taken as its margin in the
sign-off run, 41.38 dB less 30 dB, and a tenth of it is 1.14 dB. Figures without a row (f0 before trim,
the zero-input output, the 50 pA output, the shifts of ibp) are listed for comparison only.

The floor run of commit 7ec6ca1
-------------------------------

`make floor` ran on commit 7ec6ca1, in a clone outside the project, after the changes that cut the sign-off
time (the headroom judged in the band-pass bench, the node listing from a 2 ns transient, one-pass noise
totals), with the 0.25/25 um I0_lp chain and the one-unit pedestal: the channel bench in 566 s and the
selectivity bench in 972 s, one ngspice thread each. Its headers name the seven other blocks as schematics,
so the band-pass is its extracted layout, as in CI. The circuits, benches and configurations of commit
7ec6ca1 are those of commit 64a6e78 but for the selectivity bench's fallback to reltol 1e-4, which the CI
run's selectivity bench at tt did not take (it printed reltol_10hz = 1e-05). The sign-off figures are those of the
tt nominal runs of the clean-clone CI run of commit 64a6e78. The rejection's margin there is 9.652 dB, so
a tenth of it is 0.965 dB.

.. list-table:: Floor run of commit 7ec6ca1 against the CI run of commit 64a6e78 at tt (nominal, extracted band-pass)
   :header-rows: 1

   * - Figure
     - Sign-off run
     - Floor run
     - Change
     - A tenth of the tolerance
     - Within
   * - f0_trimmed_hz (f0_trimmed)
     - 50.1889
     - 50.189
     - +0.0001
     - 0.15
     - yes
   * - out_100pa_pa (energy_out_typ)
     - 15.625
     - 15.601
     - -0.024
     - 0.335
     - yes
   * - ratio_100_50 (ratio_100_50)
     - 3.99792
     - 3.9995
     - +0.0016
     - 0.06
     - yes
   * - ref_offset_pa (ref_offset)
     - 0.01081
     - 0.01076
     - -0.00005
     - 0.4
     - yes
   * - rejection_10hz_db (rejection_10hz)
     - 39.652
     - 39.377
     - -0.275
     - 0.965
     - yes
   * - out_50hz_pa (selectivity)
     - 15.619
     - 15.601
     - -0.018
     - no row
     -
   * - out_10hz_pa (selectivity)
     - 0.16257
     - 0.1676
     - +0.0050
     - no row
     -
   * - trim_code
     - 66
     - 66
     - 0
     - no row
     -
   * - f0_mid_hz
     - 49.3657
     - 49.365
     - -0.0007
     - no row
     -
   * - q
     - 1.98913
     - 1.9888
     - -0.0003
     - no row
     -
   * - zero_out_pa
     - 60.1557
     - 60.156
     - +0.0003
     - no row
     -
   * - iref_pa
     - 60.1665
     - 60.166
     - -0.0005
     - no row
     -
   * - lp_diode_pa
     - 60.1262
     - 60.126
     - -0.0002
     - no row
     -
   * - out_50pa_pa
     - 3.90828
     - 3.9007
     - -0.0076
     - no row
     -
   * - ibp_shift_50pa_pa
     - -0.1575
     - -0.1792
     - -0.0217
     - no row
     -
   * - ibp_shift_100pa_pa
     - -0.6694
     - -0.6915
     - -0.0221
     - no row
     -

Every figure with a row moves by less than a tenth of its tolerance, the rejection by 0.28 dB against its
0.965 dB, so the sign-off time changes moved no figure past that bound. The 10 Hz output reads 0.168 pA at
the floor against 0.163 pA in CI, inside the spread of 0.151 to 0.178 pA that the earlier runs below found
over the step on the earlier channel, and it still has no floor of its own (signoff/pending,
floor_selectivity).

The earlier floor runs
----------------------

The earlier floor runs were made on commit b6a2e50, in a clone in a run folder outside the project, on one
ngspice thread each, side by side: the channel in 1066 s and the selectivity bench in 2215 s. The
sign-off figures are those of the tt nominal runs of the clean-clone CI runs of commits 4acbdcf and
2850a2b, which gave the same figures.

.. list-table:: Floor run against the sign-off run at tt (nominal, extracted band-pass)
   :header-rows: 1

   * - Figure
     - Sign-off run
     - Floor run
     - Change
     - A tenth of the tolerance
     - Within
   * - f0_trimmed_hz (f0_trimmed)
     - 49.6811
     - 49.681
     - -0.0001
     - 0.15
     - yes
   * - out_100pa_pa (energy_out_typ)
     - 17.7756
     - 17.748
     - -0.028
     - 0.335
     - yes
   * - ratio_100_50 (ratio_100_50)
     - 4.1874
     - 4.174
     - -0.013
     - 0.06
     - yes
   * - ref_offset_pa (ref_offset)
     - 4.7234
     - 4.722
     - -0.001
     - 0.4
     - yes
   * - rejection_10hz_db (rejection_10hz)
     - 41.380
     - 39.941
     - -1.439
     - 1.14
     - no
   * - out_50hz_pa (selectivity)
     - 17.7087
     - 17.704
     - -0.005
     - no row
     -
   * - out_10hz_pa (selectivity)
     - 0.15108
     - 0.17824
     - +0.02716
     - no row
     -
   * - trim_code
     - 26
     - 26
     - 0
     - no row
     -
   * - f0_mid_hz
     - 55.0953
     - 55.095
     - 0
     - no row
     -
   * - zero_out_pa
     - 136.771
     - 136.77
     - 0
     - no row
     -
   * - iref_pa
     - 141.495
     - 141.49
     - -0.005
     - no row
     -
   * - out_50pa_pa
     - 4.2450
     - 4.2519
     - +0.0069
     - no row
     -
   * - ibp_shift_50pa_pa
     - -0.0647
     - -0.1032
     - -0.0385
     - no row
     -
   * - ibp_shift_100pa_pa
     - -0.3008
     - -0.3389
     - -0.0381
     - no row
     -

The channel's figures all stay within a tenth of their tolerance, so the channel bench keeps reltol 1e-4
and the 20 us step. The rejection does not: it reads 1.44 dB lower at the floor. The 50 Hz output moves by
0.03%, so the move is all in the 10 Hz output, 0.151 pA against 0.178 pA, which is a thousandth of the
zero-input output of 137 pA. Single runs of the selectivity bench at tt, each with only the settings of
the 10 Hz pair (its silent record and its tone) changed, show where the move comes from. The runs at
5 us and 2 us were copies of the work tree that became commit 4acbdcf, with the step of that pair
changed:

.. list-table:: 10 Hz output at tt against the settings of the 10 Hz pair (`signoff sim signoff/gamma_channel.toml selectivity --corner tt`)
   :header-rows: 1

   * - Reltol of the 10 Hz pair
     - Step of the 10 Hz pair
     - out_10hz_pa
     - rejection_10hz_db
     - Run time
   * - 1e-4
     - 20 us
     - 0.15071
     - 41.40
     - single run on the work tree before commit a6179db
   * - 1e-5
     - 20 us
     - 0.15108
     - 41.38
     - 261 s (commit 555e148; the CI run of 4acbdcf gave the same)
   * - 1e-5
     - 5 us
     - 0.15242
     - 41.30
     - 579 s
   * - 1e-4
     - 2 us
     - 0.17279
     - 40.21
     - 1208 s
   * - 1e-5
     - 1 us
     - 0.16105
     - 40.82
     - 2095 s (copy of commit 2850a2b, its bench limit raised to 90 minutes in the copy)
   * - 1e-5 (and the whole run)
     - 2 us (and the whole run)
     - 0.17824
     - 39.94
     - 2215 s (floor run)

Reltol 1e-5 alone moves the 10 Hz output by 0.4 fA, and at the 20 us step it costs no more Newton
iterations: in one ngspice session on the settled channel at tt, a 50 ms silent record at 1e-5 (after
`option reltol=1e-5`) took 5087 Newton iterations, and the same record at 1e-4 took at most 5038, the count
of rusage totiter that also holds the operating point before it (2500 time points, about two iterations
each). The selectivity bench therefore runs its 10 Hz pair at reltol 1e-5. The step is what moves the figure, and it does not converge: a
fourfold cut to 5 us moves it by 1%, a tenfold cut to 2 us by 14%, and a twentyfold cut to 1 us by 7%.
Between 20 us and 1 us the 10 Hz output scatters over 0.151 to 0.178 pA, a numerical spread of about
2e-4 of the 137 pA zero-input output from which it is taken, and the rejection over 39.94 to 41.38 dB.
A shorter step does not settle it, so the floor of the 10 Hz output is not reached by cutting the step
alone. A measurement that does not subtract two records of 137 pA, or a tighter charge tolerance, are
the next things to try; neither is built. The rejection stays above its 30 dB limit by 9.9 dB at the lowest
of these figures, and the open item floor_selectivity in signoff/pending holds the spread until the
10 Hz output has a floor.
