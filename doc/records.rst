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

on commit 60bb5b2 (2026-12-24, tt, 27 C and 0.7 V, trim code 26), with the extracted band-pass core and
the other blocks as schematics. Its run folder is build/signoff/records.sim.records/spec/records/tt, whose
CSV files give every point. The model's parameters in that run were n = 1.254, I_sq = 307.2 pA,
gain_out = 0.945, and a low-pass of 5.30 Hz and Q 0.714 (n_lp = 1.160).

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
     - 0.1629
     - 0.1629
     -
   * - 30
     - 1.466
     - 1.466
     - 1.503
   * - 50
     - 4.073
     - 4.072
     -
   * - 100
     - 16.29
     - 16.29
     - 16.70
   * - 140
     - 31.91
     - 31.92
     -
   * - 150 to 300
     - failed
     - 36.65 to 146.6
     - 60.41 at 200 pA

The model follows the square law within 0.03% from 10 to 140 pA. The transistors read 2.5% above it at 30
and 100 pA and 7.3% below it at 200 pA.

The model fails from 150 pA upwards. Each run stops with a time step too small on the second state node
of the band-pass (ndut#state2), 17 to 59 ms into the tone. At f0 the second state of the biquad swings
sqrt(C1/C2) = 2 times the first, so its current of 1.03 I0 (292 pA at tt) is driven through zero by a tone
of about 142 pA, and the model's log-domain state has no value there. The transistor channel does not stop
there: its cells leave weak inversion and saturation instead, and its output at 200 pA is compressed.
The model is therefore valid up to 140 pA at 50 Hz, and the specification's rows use 100 pA.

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
     - 0.0385
     -
   * - 10
     - 0.1626
     - 0.2147
   * - 20
     - 0.818
     -
   * - 40
     - 8.887
     -
   * - 50
     - 16.29
     - 16.70
   * - 60
     - 9.990
     -
   * - 100
     - 1.468
     - 1.728
   * - 200
     - 0.2515
     -

The model's rejection of a 10 Hz tone is 40.0 dB. Off the band the transistors give more output than the
model, 32% more at 10 Hz and 18% more at 100 Hz. Their 10 Hz output is the figure with no numerical floor
(signoff/pending, floor_selectivity), and it reads 0.151 pA in the selectivity bench's shorter tone.

Tone burst
----------

A 100 pA, 50 Hz burst from 0.2 to 0.7 s, recorded to 1.4 s on the model. The output, averaged over one
tone period, rises to 16.29 pA above its zero-input level with a 10 to 90% rise time of 73.4 ms, and falls
back with a 90 to 10% fall time of 67.7 ms. The low-pass overshoots by 0.59 pA on the way up and
undershoots by 0.67 pA on the way down. No transistor burst was run.

Dynamic range
-------------

The model's input-referred noise over 1 to 100 Hz, from its own `.noise` with its noise fitted to the
transistors' `.noise` at the same corner, is 1.094 pA rms, so the 100 pA peak stands 39.2 dB above it. The
stretch row dynamic_range asks for 40 dB and is missed (signoff/pending). At the top, the model covers
tones up to 140 pA, 42.1 dB above the same noise.

Failures met
------------

- The first run of the records bench ran the model in the same ngspice as the transistor channel, and its
  150 pA tone stopped with a time step too small. The bench then treated any failed model run as fatal.
  It now keeps each failed point as a listed failure in its CSV, with ngspice's message.
- The model also runs in a process of its own (gamma.behaviour.isolated). That change did not cure the
  failures above 140 pA, which come from the class-A limit described under Amplitude.
