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

The table is the spec/table.md of a whole `signoff run signoff/gamma_channel.toml` on this machine, on the
circuits of this landing before the loops deck was changed to print no margin from an invalid step response.
Every figure comes from the schematic (transistor netlists with estimated wire loads). No layout is drawn
yet and no figure comes from the model. The verdict of that run was SIGNOFF FAIL, and every failing row now
stands in signoff/pending, so the same run ends in SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim at 27 C and 0.7 V, each process corner (extracted core) | at least 48.5, at most 51.5 | 49.82 | Hz | tt temp=27 vdd=0.7 | 49.82 | 49.962 | met on the schematic |
| f0 with the code trimmed at 27 C and 0.7 V held over 0 to 50 C and 0.65 to 0.8 V | at least 45, at most 55 | 44.828 | Hz | slow_cold temp=0 vdd=0.65 | 44.828 | 53.561 | missed on the schematic |
| band-pass Q | at least 1.7, at most 2.3 | 2.0798 |  | fast_hot | 2.0677 | 2.0798 | met on the schematic |
| settled output for 100 pA over that for 50 pA peak at 50 Hz, every corner and mismatch sample | at least 3.4, at most 4.6 |  |  |  |  |  | not measured |
| settled output for a 10 Hz tone below that for a 50 Hz tone of equal amplitude, after trim | at least 30 |  | dB |  |  |  | not measured |
| input-referred noise over 1 to 100 Hz at the band-pass output, rms (schematic .noise estimate) | at most 1.5 |  | pA |  |  |  | not measured |
| supply power at 0.7 V and 27 C | at most 30 | 16.06 | nW | fast_hot temp=27 vdd=0.7 | 9.9002 | 16.06 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone at the typical corner (16.7 pA nominal) | at least 13.3, at most 20 | 15.633 | pA | tt | 15.633 | 15.633 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone after trim, every corner | at least 10, at most 25 | 4.4997 | pA | slow_cold | 4.4997 | 15.633 | missed on the schematic |
| smallest phase margin over the channel's local feedback loops | at least 45 | -44.434 | deg | slow_cold | -44.434 | -24.054 | missed on the schematic |
| bias core within 10% of its final current after a supply ramp of 10 us and of 10 ms | at most 20 | 10.877 | ms | slow_cold ramp_time=0.01 | 0.26525 | 10.877 | met on the schematic |
| model against transistors, settled output for a 100 pA, 50 Hz tone | at most 10 |  | % |  |  |  | not measured |
| band-pass THD for a 100 pA peak input (transistors) | at most 1 | 0.93962 | % | tt | 0.55996 | 0.93962 | met on the schematic (stretch) |
| 100 pA peak against integrated input noise (model) | at least 40 |  | dB |  |  |  | not measured (stretch) |
| zero-input iout less iref, a quarter of the 16.7 pA full-scale output, so the next stage can subtract the pedestal | at most 4 | 60.265 | pA | slow_cold | 3.5522 | 60.265 | missed on the schematic |

## Commands

The test command builds what is built from source (the band-pass layout), runs the tests, prints the open
list, and runs the whole sign-off on every configuration in signoff/ (`signoff/gamma_channel.toml`, the
channel, and `signoff/bandpass.toml`, the drawn band-pass):

    make check

The main job, the nominal channel at tt on 100 pA and 50 pA, 50 Hz tones, shows each stage as it runs
(operating points, trim sweeps, tones) and prints the trim code, f0 before and after trim, the zero-input
output and the settled outputs, in about 2 minutes on one core. It draws the band-pass first and
simulates it from its extraction. Like every `signoff sim`, it exits non-zero while a row that it judges
is missed, which today is ref_offset:

    make channel

Other targets: `make layout` draws the band-pass into build/gds/bandpass.gds, `make layout-png` renders
doc/layout.png from it, `make tables` regenerates the gm/ID tables in doc/, `make floor` runs the
numerical-floor run of the channel and selectivity benches with reltol and the maximum step cut tenfold
(doc/floor.rst), and `make crossings` runs the shortest bench of each block at the crossings of the
specification's ranges, outside CI (doc/crossings.rst).

## Tools

The project needs ngspice 45 with libngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with the
packages in requirements.txt (gdstk for the layout), KLayout, Magic and Netgen for the drawn band-pass's
DRC, extraction and LVS, and `signoff`, the machine's sign-off command, which runs every check of the
sign-off. Later work adds OpenVAF for the Verilog-A model. `.ci/run` installs the Python packages, checks
that the tools are present, and calls `make check`.

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every row not yet met and every part not yet built.

## Documents

- doc/design_review.rst: the review of the plan and of the first cut, with the test or run that covers
  each finding
- doc/design_notes.rst: design failures met while building, with cause and fix
- doc/bench_times.rst: time of each bench and of the whole sign-off run
- doc/floor.rst: the numerical-floor run against the sign-off's tolerances
- doc/crossings.rst: the shortest benches at the crossings of the ranges
- doc/noise.rst: the biggest noise contributors of the band-pass at each corner
- doc/devices.rst: slope factor and gate drive of the main devices at I0 and I0_lp
- doc/gmid_table.csv, doc/gmid.png: gm/ID tables, generated by `make tables` (gamma.tables)
- doc/layout.png: the drawn band-pass, generated by `make layout-png` (layout/render.py) from the GDS
  that layout/bandpass.py writes
