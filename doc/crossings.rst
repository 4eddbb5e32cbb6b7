Crossings of the ranges
=======================

The shortest bench of each block ran once at the crossings of the specification's ranges, outside CI, with
`make crossings` in a copy of the work tree of this landing (the band-pass drawn and simulated from its
extraction, every other block from its schematic, no mismatch). For each corner and bench the target runs

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0

for BENCH in startup (the bias blocks), power, bandpass (the band-pass biquad) and channel (the squarer,
low-pass and output expander behind it). benches/crossings.toml includes signoff/gamma_channel.toml and
adds the crossing corners:

- slow_cold: ss, 0 C, 0.65 V, wcs passives (also a sign-off corner)
- slow_cold_high: ss, 0 C, 0.8 V, wcs passives
- fast_hot_low: ff, 50 C, 0.65 V, bcs passives
- slow_passives_fast: ss transistors with bcs resistor and capacitor corners, 27 C, 0.7 V
- fast_passives_slow: ff transistors with wcs resistor and capacitor corners, 27 C, 0.7 V

The trim runs at 27 C and 0.7 V, as in production, and the rows with `at` conditions (power at 27 C and
0.7 V, f0_fixed_code over 0 to 50 C and 0.65 to 0.8 V) keep them at every corner, so the power and
f0_fixed_code figures of slow_cold_high and fast_hot_low are those of slow_cold and fast_hot. Q, noise and
the channel figures are at the corner's own supply and temperature.

.. list-table:: Start-up and power (schematic)
   :header-rows: 1

   * - Corner
     - Start-up, 10 us ramp (ms)
     - Start-up, 10 ms ramp (ms)
     - Power at 27 C, 0.7 V (nW)
     - Core current (nA)
   * - slow_cold
     - 1.261
     - 10.52
     - 12.56
     - 2.21
   * - slow_cold_high
     - 0.446
     - 8.74
     - 12.56
     - 2.21
   * - fast_hot_low
     - 0.167
     - 6.54
     - 21.38
     - 3.75
   * - slow_passives_fast
     - 0.470
     - 8.97
     - 21.54
     - 3.79
   * - fast_passives_slow
     - 0.345
     - 6.71
     - 12.51
     - 2.19

.. list-table:: Band-pass (schematic)
   :header-rows: 1

   * - Corner
     - Trim code
     - f0 at mid-code (Hz)
     - f0 trimmed (Hz)
     - f0 at the fixed code, 0 to 50 C, 0.65 to 0.8 V (Hz)
     - Q at the corner
     - Noise at the corner (pA rms)
     - Least headroom over the four conditions (UT)
   * - slow_cold
     - 112
     - 35.82
     - 50.13
     - 46.62 to 53.40
     - 2.007
     - 0.655
     - 5.01
   * - slow_cold_high
     - 112
     - 35.82
     - 50.13
     - 46.62 to 53.40
     - 2.015
     - 0.654
     - 5.01
   * - fast_hot_low
     - 26
     - 73.33
     - 50.02
     - 46.57 to 53.35
     - 1.950
     - 0.827
     - 4.56
   * - slow_passives_fast
     - 25
     - 73.89
     - 49.83
     - 46.25 to 53.16
     - 2.043
     - 0.634
     - 5.04
   * - fast_passives_slow
     - 113
     - 35.58
     - 50.15
     - 46.69 to 53.52
     - 1.907
     - 0.788
     - 4.55 (see below)

.. list-table:: Channel (schematic)
   :header-rows: 1

   * - Corner
     - Zero-input iout (pA)
     - iref (pA)
     - ref_offset (pA)
     - LOG_lp diode at zero input (pA)
     - 50 pA output (pA)
     - 100 pA output (pA)
     - Ratio
   * - slow_cold
     - 50.70
     - 55.57
     - 4.88
     - 51.06
     - 3.908
     - 15.57
     - 3.984
   * - slow_cold_high
     - 54.47
     - 56.14
     - 1.67
     - 54.49
     - 4.132
     - 16.52
     - 3.999
   * - fast_hot_low
     - 68.71
     - 62.09
     - 6.61
     - 67.14
     - 3.450
     - 13.84
     - 4.013
   * - slow_passives_fast
     - 54.57
     - 53.91
     - 0.65
     - 54.65
     - 4.496
     - 17.95
     - 3.993
   * - fast_passives_slow
     - 67.34
     - 66.03
     - 1.31
     - 66.74
     - 3.346
     - 13.39
     - 4.002

Every block works at every crossing: the core starts within 10.52 ms of a 10 ms ramp, the trim lands with
codes to spare (25 to 113 of 0 to 127, at least 14 from an end), and every row of the specification that
these benches judge is met, the 100 pA output between 13.39 and 17.95 pA and the noise at most 0.92 pA
(fast_passives_slow, 50 C, 0.65 V). Two figures need a word:

- ref_offset is 4.88 pA at slow_cold and 6.61 pA at fast_hot_low (at most 4 pA). The row is also missed over
  the mismatch samples of the sign-off corners and is listed in signoff/pending with its cause (Design
  notes, The reference output misses the zero-input output).
- The headroom at fast_passives_slow first read 0.053 UT at 50 C and 0.65 V. The device was the bias
  core's start-up sense switch xsense, in triode by design at 1.5 mV of VDS, which the headroom judge now
  leaves out by name (Design notes, The I0_lp chain takes one geometry). The band-pass bench at that crossing
  alone, rerun with the judge of this repair on the same circuits (`signoff sim benches/crossings.toml
  bandpass --corner fast_passives_slow --samples 0`, 62 s of wall time, 5 min 30 s of user CPU), reads at
  least 4.553 UT, at 0 C and 0.65 V, with every other figure of the table above unchanged.
