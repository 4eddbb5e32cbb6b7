# olive-gamma datasheet

olive-gamma is a gamma-band EEG energy extractor for the always-on front end of a wearable
neuro-monitoring chip, on IHP SG13G2. It takes the output current of an electrode amplifier, selects the
band around 50 Hz with a Q of 2, squares it and low-pass filters the square at about 5 Hz, so that its
output current rises by the energy of the band. The whole channel draws @POWER_RANGE@ nW from 0.7 V at 27 C over the process corners (power row, @CI_RUN@).

Every signal block works in the log domain, on lv pmos in weak inversion. A self-biased ΔVGS/R core sets
the bias current I0, so the centre frequency depends ideally on one rhigh resistor and the capacitors. A
7-bit trim on pins sets f0 to 50 Hz at 27 C and 0.7 V.

Every figure below names the run that made it and says whether it comes from the model, the schematic
or the extracted layout of the band-pass core (the only block that is drawn).

## Block diagram

```
 iin ─► LOG ─► band-pass biquad ─► EXP ═► squarer ─► LOG_lp ─► low-pass biquad ─► EXP_out ─► iout
        I0     f0 50 Hz, Q 2       │      i²/I_sq    I0_lp     fc 5.3 Hz, Q 0.71  I0_lp
               C1 56 pF, C2 14 pF  └─► EXP ─► ibp (trim test port)     + I_ped
 bias_core (ΔV/R, 2.8 nA) ─► bias_trim (7 bit) ─► bias_mirrors (I0, I0_lp, vdc, vdc_lp) ─► iref
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 0.65 to 0.8 V | only supply |
| gnd | supply | 0 V | substrate and ground |
| iin | input | near vdc (vdc 0.345 V at tt, code 66) | signal current drawn from the pin, class A down to -I0 |
| iout | output | near ground, into a diode load | I0_lp + I_ped + energy output, sourced into the next stage |
| ibp | output | near ground, into a diode load | a copy of I0 plus the band-pass current, for the trim procedure |
| iref | output | near ground, into a diode load | a copy of I0_lp + I_ped, which the next stage subtracts from iout |
| trim0 to trim6 | input | 0 or vdd | static trim code, trim0 the least significant bit, mid-code 64 |

The benches load iout, ibp and iref with a 5/10 um lv nmos diode each. The kit's lv nmos is near
depletion, so that diode sits within a few tens of millivolts of ground. The outputs were simulated into
no other load, so a next stage should present a diode of the same kind.

## Conditions

| Condition | Range | Note |
|---|---|---|
| Supply vdd | 0.65 to 0.8 V | rows with a supply range are run at both ends |
| Temperature | 0 to 50 C | |
| Input signal | up to 100 pA peak at 50 Hz | the band-pass's second state leaves class A above about 140 pA at f0 |
| Source impedance | 100 GOhm with 1 pF | the electrode amplifier's output, as the benches drive it |
| Absolute limits | the PDK's for its devices | the signal path is 1.2 V thin-oxide lv pmos and the bias and sinks 3.3 V thick-oxide hv devices (IHP SG13G2 Open PDK, README, process overview); no stress beyond the operating range was simulated |

The corners of the sign-off are tt (27 C, 0.7 V), slow_cold (ss devices, worst-case rhigh, cap_cmim and
HBT, 0 C, 0.65 V) and fast_hot (ff devices, best-case passives, 50 C, 0.8 V). Rows with a range of
temperature and supply are run at each end of both ranges at every corner.

## Performance

The table comes from the clean-clone CI run of commit 47a381f (2026-12-24, `CI=true bash .ci/run` with
an empty HOME on 8 cores): signoff/gamma_channel.toml ended in SIGNOFF OPEN with every failing item in
signoff/pending, and signoff/bandpass.toml in SIGNOFF PASS. "Extracted band-pass core" means that the
band-pass biquad is its extracted layout and every other block its schematic. Rows with mismatch run ten
fixed-seed samples at each corner besides the plain corner. Own rows are the project's, beside the
specification's.

| Row | Limit | Worst | Where | Range over the runs | From | Status |
|---|---|---|---|---|---|---|
| f0 after trim, 27 C, 0.7 V | 48.5 to 51.5 Hz | 49.643 Hz | fast_hot | 49.643 to 50.308 | transistors, extracted band-pass core | met |
| f0 with the code held, 0 to 50 C, 0.65 to 0.8 V | 45 to 55 Hz | 46.032 Hz | fast_hot, 0 C, 0.65 V | 46.032 to 53.892 | transistors, extracted band-pass core | met |
| Band-pass Q | 1.7 to 2.3 | 2.106 | fast_hot | 2.091 to 2.106 | transistors, extracted band-pass core | met |
| Ratio of outputs for 100 and 50 pA at 50 Hz | 3.4 to 4.6 | 4.149 | slow_cold sample 2 | 4.028 to 4.149 over 33 runs | transistors, extracted band-pass core | met |
| Rejection of a 10 Hz tone | at least 30 dB | 37.90 dB | slow_cold | 37.90 to 40.83 | transistors, extracted band-pass core | met |
| Input-referred noise, 1 to 100 Hz | at most 1.5 pA rms | 1.161 pA | slow_cold | 1.098 to 1.161 | .noise estimate, extracted band-pass core | met |
| Supply power at 0.7 V and 27 C | at most 30 nW | 21.88 nW | fast_hot | 12.85 to 21.88 | transistors, extracted band-pass core | met |
| Settled output for 100 pA at 50 Hz, tt | 13.3 to 20 pA | 16.68 pA | tt | 16.68 | transistors, extracted band-pass core | met |
| Settled output for 100 pA at 50 Hz, every corner | 10 to 25 pA | 14.92 pA | fast_hot | 14.92 to 16.68 | transistors, extracted band-pass core | met |
| Smallest phase margin of the local loops | at least 45 deg | 50.64 deg | fast_hot | 50.64 to 55.15 | schematic | met |
| Bias core start-up after a 10 us or 10 ms ramp | at most 20 ms | 9.48 ms | slow_cold, 10 ms ramp | 0.069 to 9.48 | schematic, bias blocks | met |
| Model against transistors, 100 pA at 50 Hz | at most 10% | 4.59% | slow_cold | 0.70 to 4.59 | model and transistors | met |
| Band-pass THD for 100 pA (stretch) | at most 1% | 0.910% | fast_hot | 0.736 to 0.910 | transistors, extracted band-pass core | met |
| Dynamic range, 100 pA peak against noise (stretch) | at least 40 dB | 38.76 dB | slow_cold | 38.76 to 39.24 | model | missed, listed |
| Zero-input iout less iref (own row) | at most 4 pA | 24.57 pA | slow_cold sample 9 | 0.020 to 24.57 over 33 runs | transistors, extracted band-pass core | missed after three attempts, listed |
| Smallest VDS of saturated devices (own row) | at least 4 UT | 4.77 UT | fast_hot, 0 C, 0.65 V | 4.77 to 5.21 | schematic | met |
| Largest trim step (own row) | at most 2% | 1.668% | fast_hot | 1.667 to 1.668 | schematic, bias blocks | met |
| Code 0 over mid-code current (own row) | at most 0.70 | 0.467 | slow_cold | 0.467 | schematic, bias blocks | met |
| Code 63 over mid-code current (own row) | at least 1.30 | 1.516 | slow_cold | 1.516 | schematic, bias blocks | met |
| Q of the drawn band-pass alone | 1.7 to 2.3 | 2.135 | fast_hot | 2.096 to 2.135 | extracted band-pass core alone | met |

Settled output is the mean of iout over the last five whole periods of the tone, less the zero-input
output of the same corner and sample. The rejection is 20 log10 of the ratio of the settled outputs for
50 Hz and 10 Hz tones of equal amplitude, so it counts the band's selectivity twice.

## Trim

The trim scales I0 by (54 + code)/118 of its mid-code value, @LAW_LOW@ to @LAW_HIGH@ of it, each step at
most @STEP_OWN@% of the current at its own code (trimlaw bench, schematic bias blocks, every corner,
@CI_RUN@). f0 follows I0.

The trim procedure (gamma.trim) reads an AC sweep of ibp over 10 to 320 Hz at mid-code, estimates f0 from
a biquad fit of the whole complex response near its phase zero, and returns
code = round(118 × 50 Hz / f0 - 54), the law above solved for the code that brings f0 to 50 Hz. On an
exact tie between two codes a measured f0 picks either neighbour, and the check that follows moves the
code by at most one step. It then sweeps that code and, unless f0 there is within 0.4 of a step of
50 Hz, its neighbour towards 50 Hz, and keeps the nearer. It refuses a sweep that is missing, garbled,
too short, unsorted or without a resonance inside it, and a code outside 0 to 127. Trim at 27 C and
0.7 V.

| Corner | Code | f0 before trim (Hz) | f0 after trim (Hz) | Zero-input iout before trim (pA) | after trim (pA) | at the corner's own conditions (pA) |
|---|---|---|---|---|---|---|
| tt | 26 | 55.10 | 49.68 | 151.84 | 136.77 | 136.77 (27 C, 0.7 V) |
| slow_cold | 48 | 39.89 | 50.31 | 121.25 | 153.20 | 126.03 (0 C, 0.65 V) |
| fast_hot | 8 | 81.98 | 49.64 | 203.96 | 123.89 | 150.34 (50 C, 0.8 V) |

f0 and the zero-input output before and after trim are taken at 27 C and 0.7 V by the model bench in the
CI run of commit 47a381f (transistors, extracted band-pass core). The zero-input output follows I0_lp,
which the trim moves with I0.

## Power-up

From a 10 us supply ramp with every node and capacitor at 0 V, the time until iout is within 5% of its
zero-input value and stays there:

| Corner | Code | Zero-input iout (pA) | Power-up time (ms) | Largest iout on the way (nA) |
|---|---|---|---|---|
| tt, 27 C, 0.7 V | 66 | 60.16 | 1059 | 53.8 at 22 ms |
| slow_cold, 0 C, 0.65 V | 112 | 50.70 | 1704 | 6.1 at 137 ms |
| fast_hot, 50 C, 0.8 V | 26 | 73.59 | 742 | 89.3 at 10 ms |

These come from `make powerup` (benches/powerup.py, transistors with the extracted band-pass core) on
commit 7ec6ca1, in a clone outside the project. iout overshoots to tens of nanoamperes while the bias
lines charge, so the next stage should ignore iout for the first 2 s after power-up. The power-up is
longer than with the earlier channel (335 ms at tt on the circuits of commit 2ae4721, with a four-unit
pedestal and a 5% band around 137 pA in place of 60 pA); which part of the change sets it was not studied. The bias core alone starts within
@STARTUP_MAX@ ms (startup row), and within 10.63 ms over ten mismatch samples at each corner and both
ramps (`make startup-samples` on commit 5821dd4, schematic bias blocks; slow_cold, 10 ms ramp, sample 2).

## Behavioural model

model/gamma_channel.va is the channel as its equations, compiled by OpenVAF (`make model`). It has the
same ports as the transistor channel. Its parameters are measured at each corner by the model bench from
block simulations:

| Parameter | Taken from |
|---|---|
| i0 | the bias blocks alone, trimmed current over ten |
| n, damping, gain_bp | f0, Q and peak gain of an AC sweep of ibp, with C1 and C2 measured at the corner |
| noise_white, noise_flicker | `.noise` of ibp, fitted so that the output noise over 1 to 100 Hz is the transistors' |
| i_sq, offset_x, offset_sq | a DC sweep of the squarer and low-pass block, squarer current against ibp |
| gain_out, offset_out | the same sweep, iout against the squarer current |
| n_lp | the low-pass corner of an AC sweep into the low-pass block's input |
| i0_lp, i_ped, i_ref | device currents and iref of the same block |
| i_supply | the supply current of the channel's operating point |

| Corner | Transistors (pA) | Model (pA) | Error | Transistor noise (pA rms) | Model noise (pA rms) | Dynamic range (model) | CPU time of a 1 s tone, transistors and model |
|---|---|---|---|---|---|---|---|
| tt | 16.699 | 16.287 | 2.46% | 1.100 | 1.094 | 39.22 dB | 92.0 s and 0.44 s (211 times) |
| slow_cold | 16.393 | 15.641 | 4.59% | 1.161 | 1.153 | 38.76 dB | 95.8 s and 0.41 s (235 times) |
| fast_hot | 14.938 | 15.042 | 0.70% | 1.098 | 1.091 | 39.24 dB | 90.8 s and 0.51 s (178 times) |

The figures are the model bench's in the CI run of commit 47a381f: the settled output for a 100 pA, 50 Hz
tone of 1 s on the transistors (extracted band-pass core) and on the model, each less its own zero-input
output, and the model's error as a percent of the transistors'. The model's parameters at tt were
n = 1.254, damping 0.956, gain_bp 0.987, I_sq = 307.2 pA, I_ped = 113.1 pA, I0_lp = 28.3 pA,
n_lp = 1.160 and gain_out = 0.945. The model runs 178 to 235 times faster than the transistors on the same
tone in the same bench run.

The model is continuous-time (ddt, white_noise, flicker_noise). It does not carry the rectification of
the 100 Hz ripple by the LOG_lp follower, which is the main part of its error at slow_cold, nor the
class-A limit of the band-pass: above about 140 pA at 50 Hz its second band-pass state is driven through
zero and the model stops (doc/records.rst).

## Curves

The plots are written by doc/plots.py (`make plots`) and each names its source run in its bottom line.
The first three come from the clean-clone CI run of commit 47a381f, the others from the records run of
commit 60bb5b2 (doc/records.rst).

![Band-pass response after trim at each corner's own conditions, model bench (extracted band-pass core)](bandpass_corners.png)

![f0 with the code trimmed at 27 C and 0.7 V, over temperature and supply, bandpass bench (extracted band-pass core)](f0_conditions.png)

![Trim law of the bias blocks at each corner, trimlaw bench (schematic)](trim_law.png)

![Settled output against amplitude at 50 Hz, tt, model and transistors](energy_amplitude.png)

![Settled output against frequency for 100 pA, tt, model and transistors](energy_frequency.png)

![Energy output for a 100 pA, 50 Hz burst from 0.2 to 0.7 s, tt, model](energy_burst.png)

## Layout

The band-pass core is drawn by layout/bandpass.py from the kit's PCells, with C1 and C2 as 16 and 4 unit
capacitors of 3.49 pF in a common-centroid array ringed by dummies. It passes the kit's DRC and matches
its schematic in LVS (47 devices, 7 ports), and its extracted netlist gives Q = 2.096 to 2.135 at the
three corners (signoff/bandpass.toml).

![Drawn band-pass core](layout.png)
