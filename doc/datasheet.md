# olive-gamma datasheet

olive-gamma is a gamma-band EEG energy extractor for the always-on front end of a wearable
neuro-monitoring chip, on IHP SG13G2. It takes the output current of an electrode amplifier, selects the
band around 50 Hz with a Q of 2, squares it and low-pass filters the square at about 5 Hz, so that its
output current rises by the energy of the band. The whole channel draws 13 to 22 nW from 0.7 V.

Every signal block works in the log domain, on lv pmos in weak inversion. A self-biased ΔVGS/R core sets
the bias current I0, so the centre frequency depends ideally on one rhigh resistor and the capacitors. A
6-bit trim on pins sets f0 to 50 Hz at 27 C and 0.7 V.

Every figure below names the run that made it and says whether it comes from the model, the schematic
or the extracted layout of the band-pass core (the only block that is drawn).

## Block diagram

```
 iin ─► LOG ─► band-pass biquad ─► EXP ═► squarer ─► LOG_lp ─► low-pass biquad ─► EXP_out ─► iout
        I0     f0 50 Hz, Q 2       │      i²/I_sq    I0_lp     fc 5.4 Hz, Q 0.71  I0_lp
               C1 56 pF, C2 14 pF  └─► EXP ─► ibp (trim test port)     + I_ped
 bias_core (ΔV/R, 2.8 nA) ─► bias_trim (6 bit) ─► bias_mirrors (I0, I0_lp, vdc, vdc_lp) ─► iref
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 0.65 to 0.8 V | only supply |
| gnd | supply | 0 V | substrate and ground |
| iin | input | near vdc (0.348 V at tt, code 26) | signal current drawn from the pin, class A down to -I0 |
| iout | output | 0.05 V to vdd - 0.15 V | I0_lp + I_ped + energy output, sourced into the next stage |
| ibp | output | 0.05 V to vdd - 0.15 V | a copy of I0 plus the band-pass current, for the trim procedure |
| iref | output | 0.05 V to vdd - 0.15 V | a copy of I0_lp + I_ped, which the next stage subtracts from iout |
| trim0 to trim5 | input | 0 or vdd | static trim code, trim0 the least significant bit, mid-code 32 |

The benches load iout, ibp and iref with a 5/10 um lv nmos diode each, which sits near 0.1 V at 130 pA.

## Conditions

| Condition | Range | Note |
|---|---|---|
| Supply vdd | 0.65 to 0.8 V | every row holds over this range at its corner |
| Temperature | 0 to 50 C | |
| Input signal | up to 100 pA peak at 50 Hz | the band-pass's second state leaves class A above about 140 pA at f0 |
| Source impedance | 100 GOhm with 1 pF | the electrode amplifier's output, as the benches drive it |
| Absolute limits | the PDK's for its devices | the signal path is 1.2 V thin-oxide lv pmos and the bias and sinks 3.3 V thick-oxide hv devices (IHP SG13G2 Open PDK, README, process overview); no stress beyond the operating range was simulated |

The corners of the sign-off are tt (27 C, 0.7 V), slow_cold (ss devices, worst-case rhigh, cap_cmim and
HBT, 0 C, 0.65 V) and fast_hot (ff devices, best-case passives, 50 C, 0.8 V). Rows with a range of
temperature and supply are run at each end of both ranges at every corner.

## Performance

ROWS_TABLE

Settled output is the mean of iout over the last five whole periods of the tone, less the zero-input
output of the same corner and sample. The rejection is 20 log10 of the ratio of the settled outputs for
50 Hz and 10 Hz tones of equal amplitude, so it counts the band's selectivity twice.

## Trim

The trim scales I0 by (28 + code)/60 of its mid-code value, 0.467 to 1.516 of it in steps of 1.667%
(trimlaw bench, schematic, every corner). f0 follows I0.

The trim procedure (gamma.trim) reads an AC sweep of ibp over 10 to 320 Hz at mid-code, estimates f0 from
a biquad fit of the whole complex response near its phase zero, and returns
code = round(((0.528 + 0.01886 × 32) × 50 Hz / f0 - 0.528) / 0.01886), the same law written as
0.528 + 0.01886 × code. It then sweeps that code and its
neighbour towards 50 Hz and keeps the nearer. It refuses a sweep that is missing, garbled, too short,
unsorted or without a resonance inside it, and a code outside 0 to 63. Trim at 27 C and 0.7 V.

TRIM_TABLE

## Power-up

From a 10 us supply ramp with every node and capacitor at 0 V, the time until iout is within 5% of its
zero-input value and stays there:

| Corner | Code | Zero-input iout (pA) | Power-up time (ms) | Largest iout on the way (nA) |
|---|---|---|---|---|
| tt, 27 C, 0.7 V | 26 | 136.77 | 335 | 42.2 at 16 ms |
| slow_cold, 0 C, 0.65 V | 48 | 126.03 | 660 | 6.6 at 27 ms |
| fast_hot, 50 C, 0.8 V | 8 | 150.34 | 187 | 63.1 at 9 ms |

These come from `make powerup` (benches/powerup.py, transistors with the extracted band-pass core) on the
circuits of commit 2ae4721. iout overshoots to tens of nanoamperes while the bias lines charge, so the
next stage should ignore iout for the first second after power-up. The bias core alone starts within
9.5 ms (startup row).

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

MODEL_TABLE

The model is continuous-time (ddt, white_noise, flicker_noise). It does not carry the rectification of
the 100 Hz ripple by the LOG_lp follower, which is the main part of its error at slow_cold, nor the
class-A limit of the band-pass: above about 140 pA at 50 Hz its second band-pass state is driven through
zero and the model stops (doc/records.rst).

## Curves

PLOTS

## Layout

The band-pass core is drawn by layout/bandpass.py from the kit's PCells, with C1 and C2 as 16 and 4 unit
capacitors of 3.49 pF in a common-centroid array ringed by dummies. It passes the kit's DRC and matches
its schematic in LVS (47 devices, 7 ports), and its extracted netlist gives Q = 2.096 to 2.135 at the
three corners (signoff/bandpass.toml).

![Drawn band-pass core](layout.png)
