Noise of the band-pass
======================

The bandpass bench runs `.noise` of the test port ibp at the trimmed code and the run's temperature and
supply, from 1 to 100 Hz at 40 points a decade, integrates the output density over the band and refers
it to the input by the peak transimpedance of an AC sweep at the same point (gamma.noise). It stops if
the thermal noise of the rhigh resistors or the PSP flicker noise is silent, and it writes the share of
the integrated output noise of every noise generator, device by device, to noise_contributors.csv in its
run folder.

The figures below come from the clean-clone CI run of commit 64a6e78 (2026-12-24, started 23:55 UTC).
The band-pass is its extracted layout and every other block its schematic. The specification asks for at
most 1.5 pA rms. "xbp" is the band-pass, "xexpt" the EXP copy that drives the test port, "ibp load" the
5/10 um lv nmos diode of the test fixture on ibp.

.. list-table:: Input-referred noise over 1 to 100 Hz and the biggest contributors (share of output noise power)
   :header-rows: 1

   * - Corner and conditions
     - noise_in_rms_pa
     - Biggest contributors
     - Band-pass, EXP copy, bias core (together)
   * - tt, 27 C, 0.7 V
     - 0.700
     - ibp load 8.7%, xbp.x50 7.7%, xbp.x10 7.7%, xbp.x15 7.0%, xbp.x12 7.0%, xexpt.xp1 4.8%
     - 58.1%, 11.8%, 8.1%
   * - tt, 50 C, 0.65 V
     - 0.793
     - ibp load 15.2%, xbp.x50 7.2%, xbp.x10 7.2%, xbp.x15 6.6%, xbp.x12 6.6%, xexpt.xp2 4.3%
     - 54.3%, 10.6%, 7.7%
   * - slow_cold, 0 C, 0.65 V
     - 0.655
     - xbp.x10 7.9%, xbp.x50 7.8%, xbp.x15 7.3%, xbp.x12 7.3%, xexpt.xp1 5.2%, xexpt.xp2 5.2%
     - 59.4%, 12.8%, 10.3%
   * - slow_cold, 50 C, 0.65 V
     - 0.814
     - xbp.x10 7.7%, xbp.x50 7.7%, xbp.x15 7.2%, xbp.x12 7.2%, ibp load 7.0%, xcore.xpa 5.0%
     - 57.8%, 11.4%, 10.2%
   * - fast_hot, 50 C, 0.8 V
     - 0.819
     - ibp load 31.4%, xbp.x50 6.1%, xbp.x10 6.1%, xbp.x12 5.3%, xbp.x15 5.3%, xexpt.xp2 3.5%
     - 45.5%, 8.6%, 4.9%
   * - fast_hot, 0 C, 0.65 V
     - 0.591
     - ibp load 10.1%, xbp.x50 7.6%, xbp.x10 7.6%, xbp.x15 6.9%, xbp.x12 6.9%, xexpt.xp1 5.2%
     - 58.0%, 12.8%, 6.1%

The largest figure of all eighteen runs is 0.827 pA at fast_hot, 50 C and 0.65 V, the smallest 0.588 pA
at fast_hot, 0 C and 0.8 V. The row's worst case in the sign-off table, 0.819 pA at fast_hot, is the one
at the corner's own conditions; the other conditions of each corner are the runs of f0_fixed_code. The
worst crossing of process and temperature corners reads 0.92 pA (make crossings, commit 7ec6ca1,
doc/crossings.rst).

What the contributors say:

- The band-pass's own devices now set most of the noise: 45 to 60% of the output noise power over the
  eighteen runs, led by the four 2/20 um lv pmos x10, x12, x15 and x50 at 5 to 8% each, and the EXP copy
  that drives the test port adds 9 to 13%.
- The bias core gives 4.9 to 10.3%, against 42 to 59% before vdc was taken from two diodes on a 20 pF
  filter (Design review, E4; Design notes, The band-pass noise came through the vdc line). Its rhigh
  resistors give 0.4 to 0.9% of thermal noise (the bench stops if they are silent).
- The diode load of the test port (the 5/10 um lv nmos on ibp) grows to 31 to 32% at fast_hot and 50 C.
  It belongs to the test fixture, not to the channel.
