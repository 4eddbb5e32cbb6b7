Noise of the band-pass
======================

The bandpass bench runs `.noise` of the test port ibp at the trimmed code and the run's temperature and
supply, from 1 to 100 Hz at 40 points a decade, integrates the output density over the band and refers
it to the input by the peak transimpedance of an AC sweep at the same point (gamma.noise). It stops if
the thermal noise of the rhigh resistors or the PSP flicker noise is silent, and it writes the share of
the integrated output noise of every noise generator, device by device, to noise_contributors.csv in its
run folder.

The figures below come from the clean-clone CI run of commit 4acbdcf (2026-12-23, 22:03 UTC); the CI
run of commit 2850a2b, named in the README, gave the same. The band-pass is its extracted layout and
every other block its schematic. The specification asks for at most 1.5 pA rms.

.. list-table:: Input-referred noise over 1 to 100 Hz and the biggest contributors (share of output noise power)
   :header-rows: 1

   * - Corner and conditions
     - noise_in_rms_pa
     - Biggest contributors
     - All rhigh resistors
   * - tt, 27 C, 0.7 V
     - 1.100
     - xcore.xnb 22.7%, xcore.xpa 12.0%, xcore.xna 7.4%, xcore.xnx 4.4%, xcore.xr 3.8%, ibp load 3.4%
     - 4.7%
   * - tt, 50 C, 0.65 V
     - 1.212
     - xcore.xnb 21.9%, xcore.xpa 11.7%, xcore.xna 7.2%, ibp load 6.3%, xcore.xnx 4.2%, xcore.xr 3.6%
     - 4.5%
   * - slow_cold, 0 C, 0.65 V
     - 1.161
     - xcore.xnb 24.1%, xcore.xpa 13.4%, xcore.xna 7.9%, xcore.xnx 4.7%, xcore.xr 4.5%, xtrim.xcopy 3.8%
     - 5.6%
   * - slow_cold, 50 C, 0.65 V
     - 1.406
     - xcore.xnb 23.6%, xcore.xpa 13.3%, xcore.xna 7.9%, xcore.xnx 4.5%, xcore.xr 4.3%, xtrim.xcopy 3.8%
     - 5.3%
   * - fast_hot, 50 C, 0.8 V
     - 1.098
     - xcore.xnb 18.4%, ibp load 16.7%, xcore.xpa 9.2%, xcore.xna 5.9%, xcore.xnx 3.6%, xmir.xpvdc 3.2%
     - 3.3%
   * - fast_hot, 0 C, 0.65 V
     - 0.859
     - xcore.xnb 21.1%, xcore.xpa 10.5%, xcore.xna 6.7%, ibp load 4.6%, xcore.xnx 4.2%, xmir.xpvdc 3.9%
     - 3.9%

The largest figure of all eighteen runs is 1.406 pA at slow_cold, 50 C and 0.65 V, the smallest 0.857 pA at
fast_hot, 0 C and 0.8 V. The row's worst case in the sign-off table, 1.161 pA at slow_cold, is the one
at the corner's own conditions; the other conditions of each corner are the runs of f0_fixed_code.

What the contributors say:

- The bias core sets most of the noise: its devices together give 42 to 59% of the output noise power
  over the eighteen runs, led by its nmos mirror xnb and xna, its diode pmos xpa, the Vx leg xnx and the
  rhigh resistor xr. Their noise is noise of I0, and it reaches the test port because ibp carries I0 as
  well as the band-pass current. The core's output line vbpc carries no filter.
- The diode load of the test port (the 5/10 um lv nmos on ibp) grows to 16.7% at fast_hot and 50 C.
  It belongs to the test fixture, not to the channel.
- The devices of the extracted band-pass give 18 to 25% together, none of them more than 3.2%.
- Every rhigh resistor gives thermal noise (the bench stops if they are silent); together 3.3 to 5.6%.
