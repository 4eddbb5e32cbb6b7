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

.. list-table:: Start-up and power
   :header-rows: 1

   * - Corner
     - Start-up, 10 us ramp (ms)
     - Start-up, 10 ms ramp (ms)
     - Power at 27 C, 0.7 V (nW)
     - Core current (nA)
   * - slow_cold
     - 0.256
     - 9.48
     - 12.85
     - 2.20
   * - slow_cold_high
     - 0.130
     - 7.82
     - 12.85
     - 2.20
   * - fast_hot_low
     - 0.075
     - 6.71
     - 21.88
     - 3.76
   * - slow_passives_fast
     - 0.109
     - 8.20
     - 22.02
     - 3.78
   * - fast_passives_slow
     - 0.112
     - 6.30
     - 12.80
     - 2.19

.. list-table:: Band-pass (extracted)
   :header-rows: 1

   * - Corner
     - Trim code
     - f0 at mid-code (Hz)
     - f0 trimmed (Hz)
     - f0 at the fixed code, 0 to 50 C, 0.65 to 0.8 V (Hz)
     - Q at the corner
     - Noise at the corner (pA rms)
   * - slow_cold
     - 48
     - 39.89
     - 50.31
     - 46.53 to 53.89
     - 2.096
     - 1.16
   * - slow_cold_high
     - 48
     - 39.89
     - 50.31
     - 46.53 to 53.89
     - 2.109
     - 1.17
   * - fast_hot_low
     - 8
     - 81.97
     - 49.64
     - 46.03 to 53.23
     - 2.071
     - 1.10
   * - slow_passives_fast
     - 8
     - 82.02
     - 49.76
     - 45.91 to 53.39
     - 2.133
     - 0.96
   * - fast_passives_slow
     - 47
     - 39.88
     - 49.68
     - 46.07 to 53.29
     - 2.029
     - 1.27

.. list-table:: Channel
   :header-rows: 1

   * - Corner
     - Zero-input iout (pA)
     - iref (pA)
     - ref_offset (pA)
     - 50 pA output (pA)
     - 100 pA output (pA)
     - Ratio
   * - slow_cold
     - 126.02
     - 132.31
     - 6.29
     - 4.157
     - 17.59
     - 4.232
   * - slow_cold_high
     - 130.85
     - 134.24
     - 3.39
     - 4.454
     - 18.83
     - 4.228
   * - fast_hot_low
     - 144.07
     - 146.16
     - 2.09
     - 3.714
     - 15.56
     - 4.189
   * - slow_passives_fast
     - 124.60
     - 128.05
     - 3.45
     - 4.926
     - 21.08
     - 4.280
   * - fast_passives_slow
     - 150.08
     - 155.36
     - 5.28
     - 3.555
     - 14.69
     - 4.132

Every block works at every crossing: the core starts, the trim lands with codes to spare (8 to 48 of 0 to
63), and every row of the specification that these benches judge is met. Two own or typical-only figures
fall outside their bands here:

- ref_offset is 6.29 pA at slow_cold and 5.28 pA at fast_passives_slow (at most 4 pA). The row is already
  missed at tt and is listed in signoff/pending with its cause (Design notes, The reference output misses
  the zero-input output).
- The 100 pA output is 21.08 pA at slow_passives_fast. energy_out_typ (13.3 to 20 pA) is the
  specification's typical-only row, and the corner row energy_out (10 to 25 pA) holds it; signoff sim
  prints the typical row at every corner it runs, and marks it missed there.

The start-up times at slow_cold_high and fast_hot_low are the same as the earlier record in the design
notes (Design notes, The start-up bench runs at an abstol of 1 fA).
