Long records with the model
===========================

Records that are too long for CI run on the behavioural model, with its parameters taken from block
simulations at the same corner, exactly as the model bench takes them. The records bench
(benches/records.py, run by `make records` through benches/records.toml) trims the transistor channel at
27 C and 0.7 V, runs its transistor points, fits the model and then runs every model record in a process
of its own. Each tone lasts 1 s, or 0.5 s and five of its periods if that is longer, and its settled
output is the mean over its last five whole periods less the zero-input output.

The figures below come from one run:

    make records RECORDS_CORNER=tt

on commit 7ec6ca1 (2026-12-24, tt, 27 C and 0.7 V, trim code 66), in a clone outside the project, with the
extracted band-pass core and the other blocks as schematics. Its run folder is
build/signoff/records.sim.records/spec/records/tt, whose CSV files give every point. The model's parameters
in that run were n = 1.320, I_sq = 326.0 pA, gain_out = 0.993, I0_lp = 30.06 pA, I_ped = 30.07 pA and
n_lp = 1.194. The target exits with an error, because the model's runs from 200 pA fail (below); those
failures are kept as listed points and stand in signoff/pending (model_overload).

Amplitude
---------

Settled output for a 50 Hz tone against its peak amplitude:

.. list-table::
   :header-rows: 1

   * - Amplitude (pA)
     - Model (pA)
     - Square law through the model's 100 pA point (pA)
     - Transistors (pA)
   * - 10
     - 0.1574
     - 0.1574
     -
   * - 30
     - 1.417
     - 1.417
     - 1.4
   * - 50
     - 3.936
     - 3.935
     -
   * - 100
     - 15.74
     - 15.74
     - 15.59
   * - 140
     - 30.84
     - 30.85
     -
   * - 150
     - 35.4
     - 35.41
     -
   * - 200 to 300
     - failed
     - 62.96 to 141.7
     - 54.15 at 200 pA

The model follows the square law within 0.04% from 10 to 150 pA. The transistors read 1.2% below it at
30 pA, 0.9% below it at 100 pA and 14% below it at 200 pA.

The model fails from 200 pA upwards. Each run stops with a time step too small on a state node of the
band-pass (ndut#state1 or ndut#state2), 17 to 19 ms into the tone. At f0 the second state of the biquad
swings sqrt(C1/C2) = 2 times the first, so its current of about I0 (301 pA at tt and code 66) is driven
through zero by a tone of about 150 pA, and the model's log-domain state has no value there. The
transistor channel does not stop there: its cells leave weak inversion and saturation instead, and its
output at 200 pA is compressed. The model is therefore valid up to 150 pA at 50 Hz, and the specification's
rows use 100 pA.

Frequency
---------

Settled output for a 100 pA tone against its frequency: model at 5 to 200 Hz, transistors at 10, 50 and
100 Hz.

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - Model (pA)
     - Transistors (pA)
   * - 5
     - 0.04025
     -
   * - 10
     - 0.1697
     - 0.1687
   * - 20
     - 0.8462
     -
   * - 40
     - 8.614
     -
   * - 50
     - 15.74
     - 15.59
   * - 60
     - 10.42
     -
   * - 100
     - 1.6
     - 1.679
   * - 200
     - 0.2735
     -

The model's rejection of a 10 Hz tone is 39.3 dB. Off the band the model and the transistors now agree
within 0.6% at 10 Hz and 5% at 100 Hz, where the transistors give more. The transistors' 10 Hz output is
the figure with no numerical floor (signoff/pending, floor_selectivity).

Tone burst
----------

A 100 pA, 50 Hz burst from 0.2 to 0.7 s, recorded to 1.4 s on the model. The output, averaged over one
tone period, rises to 15.74 pA above its zero-input level with a 10 to 90% rise time of 71.0 ms, and falls
back with a 90 to 10% fall time of 65.5 ms. The low-pass overshoots by 0.57 pA on the way up and
undershoots by 0.65 pA on the way down. No transistor burst was run.

Dynamic range
-------------

The model's input-referred noise over 1 to 100 Hz, from its own `.noise` with its noise fitted to the
transistors' `.noise` at the same corner, is 0.696 pA rms, so the 100 pA peak stands 43.1 dB above it,
above the 40 dB of the stretch row dynamic_range. At the top, the model covers tones up to 150 pA, 46.7 dB
above the same noise.

Failures met
------------

- The first run of the records bench ran the model in the same ngspice as the transistor channel, and its
  150 pA tone stopped with a time step too small. The bench then treated any failed model run as fatal.
  It now keeps each failed point as a listed failure in its CSV, with ngspice's message.
- The model also runs in a process of its own (gamma.behaviour.isolated). That change did not cure the
  failures above 140 pA, which come from the class-A limit described under Amplitude.
