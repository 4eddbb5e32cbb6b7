# olive-gamma

olive-gamma is a gamma-band EEG energy-extractor channel for the always-on front end of a wearable
neuro-monitoring chip, on IHP SG13G2. It takes the output current of an electrode amplifier, selects a band
at 50 Hz with a Q of 2 in a log-domain biquad of lv pmos in weak inversion, squares it in a translinear
squarer and low-pass filters the result at 5 Hz into a current proportional to band energy. A self-biased
ΔVGS/R generator with a 6-bit trim sets every bias current, so f0 depends ideally on one rhigh resistor and
the capacitors. The channel runs from 0.65 to 0.8 V over 0 to 50 C within 30 nW.

```
 iin ─► LOG ─► band-pass biquad ─► EXP ═► squarer ─► LOG_lp ─► low-pass biquad ─► EXP_out ─► iout
        I0     f0 50 Hz, Q 2       │      i²/I_sq    I0_lp     fc 5 Hz, Q 0.707   I0_lp
               C1 56 pF, C2 14 pF  └─► EXP ─► ibp (trim test port)     + I_ped
 bias_core (ΔV/R, 2.7 nA) ─► bias_trim (6 bit) ─► bias_mirrors (I0, I0_lp, vdc, vdc_lp) ─► iref
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 0.65 to 0.8 V | only supply |
| gnd | supply | 0 V | substrate and ground |
| iin | input | near vdc (0.39 V at tt) | signal current, class A down to -I0 |
| iout | output | a 5/10 um lv nmos diode load | I0_lp + I_ped + energy output, 137 pA at zero input at tt |
| ibp | output | a 5/10 um lv nmos diode load | a copy of the band-pass current, I0 + ibp, read by the trim procedure |
| iref | output | a 5/10 um lv nmos diode load | a copy of I0_lp + I_ped that the next stage subtracts from iout |
| trim0 to trim5 | input | 0 or vdd | static trim code, mid-code 32 |

## Results

RESULTS_TABLE

## Commands

The test command builds what is built from source, runs the tests, runs the whole sign-off on
`signoff/gamma_channel.toml` and prints the open list:

    make check

The main job, the whole channel at tt on a 100 pA, 50 Hz tone, prints the trim code, f0 before and after
trim, the zero-input output and the settled output:

    make channel

`make tables` regenerates the gm/ID tables in doc/ and `make floor` runs the numerical-floor run of the
channel and selectivity benches with reltol and the maximum step cut tenfold.

## Tools

The project needs ngspice 45 with libngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the machine's sign-off command. Later work adds OpenVAF for the
Verilog-A model, and KLayout, Magic and Netgen for the drawn band-pass. `.ci/run` installs the Python
packages and calls `make check`.

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every row not yet met and every part not yet built.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: design failures met while building, with cause and fix
- doc/bench_times.rst: CPU time of each bench and of the whole sign-off run
- doc/gmid_table.csv, doc/gmid.png: gm/ID tables from gamma.tables
