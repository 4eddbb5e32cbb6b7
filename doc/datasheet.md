# olive-gamma datasheet

olive-gamma is a gamma-band EEG energy extractor for the always-on front end of a wearable
neuro-monitoring chip, on IHP SG13G2. It takes the output current of an electrode amplifier, selects the
band around 50 Hz with a Q of 2, squares it and low-pass filters the square at about 5 Hz, so that its
output current rises by the energy of the band. The whole channel draws 12.56 to 21.38 nW from 0.7 V at
27 C over the process corners at mid-code (64), before trim (power row, the clean-clone CI run of commit
e3019c7).

Every signal block works in the log domain, on lv pmos in weak inversion. A self-biased ΔVGS/R core sets
the bias current I0, so the centre frequency depends ideally on one rhigh resistor and the capacitors. A
7-bit trim on pins sets f0 to 50 Hz at 27 C and 0.7 V.

Every figure below names the run that made it and says whether it comes from the model, the schematic
or the extracted layout of the band-pass core (the only block that is drawn).

## Block diagram

```
 iin ─► LOG ─► band-pass biquad ─► EXP ═► squarer ─► LOG_lp ─► low-pass biquad ─► EXP_out ─► iout
        I0     f0 50 Hz, Q 2       │      i²/I_sq    I0_lp     fc 5.5 Hz, Q 0.71  I0_lp
               C1 56 pF, C2 14 pF  └─► EXP ─► ibp (trim test port)     + I_ped
 bias_core (ΔV/R, 2.8 nA) ─► bias_trim (7 bit) ─► bias_mirrors (I0, I0_lp, vdc, vdc_lp) ─► iref
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 0.65 to 0.8 V | only supply |
| gnd | supply | 0 V | substrate and ground |
| iin | input | near vdc, which is 0.34 V at tt (code 66), 0.23 V at slow_cold (code 112) and 0.51 V at fast_hot (code 26), each at the corner's own temperature and supply (model bench of the clean-clone CI run of commit e3019c7, extracted band-pass core) | signal current drawn from the pin, class A down to -I0 |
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

The table comes from the clean-clone CI run of commit e3019c7 (2026-12-26, started 02:33 UTC,
`CI=true bash .ci/run` with an empty HOME on 8 cores): signoff/gamma_channel.toml ended in SIGNOFF OPEN
with every failing item in signoff/pending, and signoff/bandpass.toml in SIGNOFF PASS. "Extracted
band-pass core" means that the band-pass biquad is its extracted layout and every other block its
schematic. Rows with mismatch run ten fixed-seed samples at each corner besides the plain corner. Own
rows are the project's, beside the specification's.

| Row | Limit | Worst | Where | Range over the runs | From | Status |
|---|---|---|---|---|---|---|
| f0 after trim, 27 C, 0.7 V | 48.5 to 51.5 Hz | 50.189 Hz | tt | 50.015 to 50.189 | transistors, extracted band-pass core | met |
| f0 with the code held, 0 to 50 C, 0.65 to 0.8 V | 45 to 55 Hz | 53.485 Hz | tt, 50 C, 0.8 V | 46.566 to 53.485 | transistors, extracted band-pass core | met |
| Band-pass Q | 1.7 to 2.3 | 1.981 | fast_hot | 1.981 to 2.007 | transistors, extracted band-pass core | met |
| Ratio of outputs for 100 and 50 pA at 50 Hz | 3.4 to 4.6 | 3.971 | slow_cold sample 6 | 3.971 to 4.024 over 30 samples | transistors, extracted band-pass core | met |
| Rejection of a 10 Hz tone | at least 30 dB | 37.66 dB | slow_cold | 37.66 to 40.00 | transistors, extracted band-pass core | met |
| Input-referred noise, 1 to 100 Hz | at most 1.5 pA rms | 0.819 pA | fast_hot | 0.655 to 0.819 | .noise estimate, extracted band-pass core | met |
| Supply power at 0.7 V and 27 C, at mid-code (64), before trim | at most 30 nW | 21.38 nW | fast_hot | 12.56 to 21.38 | transistors, extracted band-pass core | met |
| Settled output for 100 pA at 50 Hz, tt | 13.3 to 20 pA | 15.63 pA | tt | 15.63 | transistors, extracted band-pass core | met |
| Settled output for 100 pA at 50 Hz, every corner | 10 to 25 pA | 14.28 pA | fast_hot | 14.28 to 15.63 | transistors, extracted band-pass core | met |
| Smallest phase margin of the local loops | at least 45 deg | 66.45 deg | fast_hot | 66.45 to 67.47 | schematic | met |
| Bias core start-up after a 10 us or 10 ms ramp | at most 20 ms | 10.52 ms | slow_cold, 10 ms ramp | 0.191 to 10.52 | schematic, bias blocks | met |
| Model against transistors, 100 pA at 50 Hz | at most 10% | 3.35% | fast_hot | 0.93 to 3.35 | model and transistors | met |
| Band-pass THD for 100 pA (stretch) | at most 1% | 0.249% | slow_cold | 0.144 to 0.249 | transistors, extracted band-pass core | met |
| Dynamic range, 100 pA peak against noise (stretch) | at least 40 dB | 41.78 dB | fast_hot | 41.78 to 43.72 | model | met |
| Zero-input iout less iref (own row) | at most 4 pA | 23.32 pA | slow_cold sample 4 | 1.72 to 23.32 over 30 samples | transistors, extracted band-pass core | missed after three attempts, listed |
| Smallest VDS of saturated devices (own row) | at least 4 UT | 4.56 UT | fast_hot, 50 C, 0.65 V | 4.56 to 5.11 | transistors, extracted band-pass core | met |
| Largest trim step, of mid-code (own row) | at most 2% | 0.850% | fast_hot | 0.849 to 0.850 | schematic, bias blocks | met |
| Largest trim step, of its own code (own row) | at most 2% | 1.849% | slow_cold | 1.847 to 1.849 | schematic, bias blocks | met |
| Code 0 over mid-code current (own row) | at most 0.70 | 0.458 | fast_hot | 0.458 | schematic, bias blocks | met |
| Code 127 over mid-code current (own row) | at least 1.30 | 1.533 | fast_hot | 1.533 to 1.534 | schematic, bias blocks | met |
| Band-pass Q over mismatch samples (own row) | 1.7 to 2.3 | 1.838 | fast_hot sample 1 | 1.838 to 2.081 over 30 samples | transistors, extracted band-pass core | met |
| Trimmed code from the nearer end (own row) | at least 4 codes | 7 | slow_cold sample 9 | 7 to 63 over 30 samples | transistors, extracted band-pass core | met |
| Settled output for 100 pA over mismatch samples (own row) | 10 to 25 pA | 11.04 pA | fast_hot sample 3 | 11.04 to 19.80 over 30 samples | transistors, extracted band-pass core | met |
| Sigma of the zero-input output over ten samples (own row) | at most 10 pA | 6.48 pA | fast_hot | 5.56 to 6.48 | transistors, extracted band-pass core | met |
| Zero-input LOG_lp diode current (own row) | at least 14 pA | 39.53 pA | slow_cold sample 2 | 39.53 to 78.56 over 30 samples | transistors, extracted band-pass core | met |
| Largest gate current from a low-pass chain node (own row) | at most 0.3 pA | 0.262 pA | fast_hot | 0.055 to 0.262 | schematic | met |
| Q of the drawn band-pass alone | 1.7 to 2.3 | 2.035 | fast_hot | 2.008 to 2.035 | extracted band-pass core alone | met |

Settled output is the mean of iout over the last five whole periods of the tone, less the zero-input
output of the same corner and sample. The rejection is 20 log10 of the ratio of the settled outputs for
50 Hz and 10 Hz tones of equal amplitude, so it counts the band's selectivity twice. Its 10 Hz pair runs
at reltol 1e-5, and at 1e-4, the sign-off's own, where a record misses its first point (Design notes, A
tighter reltol missed a tone's first point). In the run above every corner ran at 1e-5.

## Trim

The trim scales I0 by (54 + code)/118 of its mid-code value, 0.458 to 1.534 of it, each step at most
1.849% of the current at its own code and 0.850% of the mid-code current (trimlaw bench, schematic bias
blocks, every corner, the clean-clone CI run of commit e3019c7). f0 follows I0.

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
| tt | 66 | 49.37 | 50.19 | 59.17 | 60.15 | 60.15 (27 C, 0.7 V) |
| slow_cold | 112 | 35.82 | 50.13 | 47.61 | 66.77 | 50.70 (0 C, 0.65 V) |
| fast_hot | 26 | 73.33 | 50.01 | 80.55 | 55.85 | 73.59 (50 C, 0.8 V) |

f0 and the zero-input output before and after trim are taken at 27 C and 0.7 V by the model bench in
the clean-clone CI run of commit e3019c7 (transistors, extracted band-pass core). The zero-input output follows I0_lp,
which the trim moves with I0. Over ten mismatch samples at each corner the trim chose codes 62 to 72 at
tt, 107 to 120 at slow_cold and 24 to 30 at fast_hot, at least 7 codes from an end (own row
trim_code_margin; Design notes, The trim mirrors a regenerated unit line).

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
10.52 ms (startup row, slow_cold, 10 ms ramp, the clean-clone CI run of commit e3019c7), and within 10.63 ms over ten mismatch samples at each corner and both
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
| tt | 15.596 | 15.741 | 0.93% | 0.700 | 0.696 | 43.14 dB | 55.5 s and 0.32 s (175 times) |
| slow_cold | 15.498 | 15.318 | 1.16% | 0.655 | 0.652 | 43.72 dB | 55.8 s and 0.29 s (194 times) |
| fast_hot | 14.272 | 14.750 | 3.35% | 0.819 | 0.815 | 41.78 dB | 62.4 s and 0.28 s (222 times) |

The figures are the model bench's in the clean-clone CI run of commit e3019c7: the settled output for a 100 pA, 50 Hz
tone of 0.5 s on the transistors (extracted band-pass core) and on the model, each less its own zero-input
output, and the model's error as a percent of the transistors'. The model's parameters at tt were
n = 1.320, damping 1.005, gain_bp 1.024, I_sq = 326.0 pA, I_ped = 30.07 pA, I0_lp = 30.06 pA,
n_lp = 1.194 and gain_out = 0.993, and its low-pass fit read a corner of 5.48 Hz with a Q of 0.706 at tt
(5.07 to 5.74 Hz over the corners). The model runs 175 to 222 times faster than the transistors on the
same tone in the same bench run.

The model is continuous-time (ddt, white_noise, flicker_noise). It does not carry the rectification of
the 100 Hz ripple by the LOG_lp follower, which is the main part of its error at slow_cold, nor the
class-A limit of the band-pass: above about 140 pA at 50 Hz its second band-pass state is driven through
zero and the model stops (doc/records.rst).

## Curves

The plots are written by doc/plots.py (`make plots`) and each names its source run in its bottom line.
The first three come from the clean-clone CI run of commit 64a6e78, the others from a records run of
commit 64a6e78 (`make records RECORDS_CORNER=tt` in the same clone after that CI run), which gave the
figures that doc/records.rst records from its run of commit 7ec6ca1 (settled outputs of 15.74 and
15.59 pA for 100 pA on the model and the transistors, a model rejection of 39.35 dB, a burst rise of
71.0 ms and fall of 65.5 ms).

![Band-pass response after trim at each corner's own conditions, model bench (extracted band-pass core)](bandpass_corners.png)

![f0 with the code trimmed at 27 C and 0.7 V, over temperature and supply, bandpass bench (extracted band-pass core)](f0_conditions.png)

![Trim law of the bias blocks at each corner, trimlaw bench (schematic)](trim_law.png)

![Settled output against amplitude at 50 Hz, tt, model and transistors](energy_amplitude.png)

![Settled output against frequency for 100 pA, tt, model and transistors](energy_frequency.png)

![Energy output for a 100 pA, 50 Hz burst from 0.2 to 0.7 s, tt, model](energy_burst.png)

## Layout

The band-pass core is drawn by layout/bandpass.py from the kit's PCells, with C1 and C2 as 16 and 4 unit
capacitors of 3.49 pF in a common-centroid array ringed by dummies. It passes the kit's DRC and matches
its schematic in LVS (47 devices, 7 ports), and its extracted netlist gives Q = 2.008 to 2.035 at the
three corners (signoff/bandpass.toml, the clean-clone CI run of commit e3019c7). Every part of each N+ diffusion
outside NWell lies within 20 um of a substrate tie (LU.b). The kit's main deck, which the sign-off runs, flags
an N+ diffusion under LU.b only when no part of it is that near a tie, so this was read for each part by a
KLayout run on the layout of commit e3019c7, outside CI.

![Drawn band-pass core](layout.png)
