# olive-gamma

olive-gamma is a gamma-band EEG energy-extractor channel for the always-on front end of a wearable
neuro-monitoring chip, on IHP SG13G2. It takes the output current of an electrode amplifier, selects a band
at 50 Hz with a Q of 2 in a log-domain biquad of lv pmos in weak inversion, squares it in a translinear
squarer and low-pass filters the result at 5 Hz into a current proportional to band energy. A self-biased
ΔVGS/R generator with a 7-bit trim sets every bias current, so f0 depends ideally on one rhigh resistor and
the capacitors. The channel runs from 0.65 to 0.8 V over 0 to 50 C within 30 nW.

```
 iin ─► LOG ─► band-pass biquad ─► EXP ═► squarer ─► LOG_lp ─► low-pass biquad ─► EXP_out ─► iout
        I0     f0 50 Hz, Q 2       │      i²/I_sq    I0_lp     fc 5 Hz, Q 0.707   I0_lp
               C1 56 pF, C2 14 pF  └─► EXP ─► ibp (trim test port)     + I_ped
 bias_core (ΔV/R, 2.8 nA) ─► bias_trim (7 bit) ─► bias_mirrors (I0, I0_lp, vdc, vdc_lp) ─► iref
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 0.65 to 0.8 V | only supply |
| gnd | supply | 0 V | substrate and ground |
| iin | input | near vdc (vdc 0.345 V at tt and code 66, band-pass bench of @CI_RUN@) | signal current, class A down to -I0 |
| iout | output | a 5/10 um lv nmos diode load | I0_lp + I_ped + energy output, 60.2 pA at zero input at tt (channel bench of @CI_RUN@) |
| ibp | output | a 5/10 um lv nmos diode load | a copy of the band-pass current, I0 + ibp, read by the trim procedure |
| iref | output | a 5/10 um lv nmos diode load | a copy of I0_lp + I_ped that the next stage subtracts from iout |
| trim0 to trim6 | input | 0 or vdd | static trim code, trim0 the least significant bit, mid-code 64; every bias current is (54 + code)/118 of its mid-code value |

## Results

The tables are the spec/table.md of the two `signoff run`s in the clean-clone CI run of commit 47a381f
(2026-12-24, started 02:05 UTC, `CI=true bash .ci/run` with an empty HOME, 1636 s on 8 cores). That run
ended in SIGNOFF PASS for signoff/bandpass.toml and SIGNOFF OPEN for signoff/gamma_channel.toml. The one
row that fails, ref_offset, stands in signoff/pending, and so does the stretch row dynamic_range, which
signoff prints without failing the run. The faults check caught the two planted circuit faults of the
channel (start-up injection, low-pass compensation) and the layout fault of the band-pass.

Where the figures come from:

- From the extracted band-pass core, with every other block from its schematic: f0_trimmed,
  f0_fixed_code, q, noise (bandpass bench), ratio_100_50, energy_out_typ, energy_out and ref_offset
  (channel bench), rejection_10hz (selectivity bench), power and thd. signoff's status column says "on
  the schematic" for these rows because the other blocks have no layout.
- From the model against those transistors: model_agreement (model bench). From the model alone:
  dynamic_range, whose noise is fitted to the transistors' `.noise` at the same corner.
- From the schematic alone: loop_stability (loops bench) and headroom, whose benches probe the
  schematic's instance names inside the band-pass.
- From the bias blocks alone (schematic): startup and the three trim rows (trimlaw bench).
- q_drawn (signoff/bandpass.toml): the drawn band-pass alone, from its extracted netlist.

The channel, signoff/gamma_channel.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim at 27 C and 0.7 V, each process corner (extracted core) | at least 48.5, at most 51.5 | 49.643 | Hz | fast_hot temp=27 vdd=0.7 | 49.643 | 50.308 | met on the schematic |
| f0 with the code trimmed at 27 C and 0.7 V held over 0 to 50 C and 0.65 to 0.8 V | at least 45, at most 55 | 46.032 | Hz | fast_hot temp=0 vdd=0.65 | 46.032 | 53.892 | met on the schematic |
| band-pass Q | at least 1.7, at most 2.3 | 2.1058 |  | fast_hot | 2.0914 | 2.1058 | met on the schematic |
| settled output for 100 pA over that for 50 pA peak at 50 Hz, every corner and mismatch sample | at least 3.4, at most 4.6 | 4.1488 |  | slow_cold sample 2 | 4.0275 | 4.1488 | met on the schematic |
| settled output for a 10 Hz tone below that for a 50 Hz tone of equal amplitude, after trim | at least 30 | 37.901 | dB | slow_cold | 37.901 | 40.828 | met on the schematic |
| input-referred noise over 1 to 100 Hz at the band-pass output, rms (schematic .noise estimate) | at most 1.5 | 1.1614 | pA | slow_cold | 1.0976 | 1.1614 | met on the schematic |
| supply power at 0.7 V and 27 C | at most 30 | 21.879 | nW | fast_hot temp=27 vdd=0.7 | 12.851 | 21.879 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone at the typical corner (16.7 pA nominal) | at least 13.3, at most 20 | 16.681 | pA | tt | 16.681 | 16.681 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone after trim, every corner | at least 10, at most 25 | 14.922 | pA | fast_hot | 14.922 | 16.681 | met on the schematic |
| smallest phase margin over the channel's local feedback loops | at least 45 | 50.642 | deg | fast_hot | 50.642 | 55.151 | met on the schematic |
| bias core within 10% of its final current after a supply ramp of 10 us and of 10 ms | at most 20 | 9.484 | ms | slow_cold ramp_time=0.01 | 0.069341 | 9.484 | met on the schematic |
| model against transistors, settled output for a 100 pA, 50 Hz tone | at most 10 | 4.5862 | % | slow_cold | 0.69605 | 4.5862 | met on the schematic |
| band-pass THD for a 100 pA peak input (transistors) | at most 1 | 0.90987 | % | fast_hot | 0.73646 | 0.90987 | met on the schematic (stretch) |
| 100 pA peak against integrated input noise (model) | at least 40 | 38.761 | dB | slow_cold | 38.761 | 39.241 | missed on the schematic (stretch) |
| zero-input iout less iref, a quarter of the 16.7 pA full-scale output, so the next stage can subtract the pedestal | at most 4 | 24.574 | pA | slow_cold sample 9 | 0.019718 | 24.574 | missed on the schematic |
| smallest drain-source voltage over the saturated devices of the signal path and bias lines, in thermal voltages | at least 4 | 4.7711 | UT | fast_hot temp=0 vdd=0.65 | 4.7711 | 5.214 | met on the schematic |
| largest trim step as a percent of the mid-code trimmed current | at most 2 | 1.6675 | % | fast_hot | 1.6671 | 1.6675 | met on the schematic |
| code 0 trimmed current over the mid-code current | at most 0.7 | 0.46725 |  | slow_cold | 0.46699 | 0.46725 | met on the schematic |
| code 63 trimmed current over the mid-code current | at least 1.3 | 1.5162 |  | slow_cold | 1.5162 | 1.5164 | met on the schematic |

The drawn band-pass, signoff/bandpass.toml (DRC clean, LVS matched with 47 devices and 7 ports, and the
planted layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band-pass Q of the drawn biquad alone, from its extracted netlist | at least 1.7, at most 2.3 | 2.1352 |  | fast_hot | 2.096 | 2.1352 | met |

The datasheet (doc/datasheet.md) gives the same rows with the trim, power-up and model figures. The
numerical floor of the tone benches is recorded in doc/floor.rst, the noise contributors in
doc/noise.rst, the start-up, loop and headroom figures by corner in doc/design_notes.rst, the long
model records in doc/records.rst, and the times of every bench in doc/bench_times.rst.

## Commands

The Makefile builds its own Python virtual environment in build/venv from the system's python3 and the
pinned packages of requirements.txt, and puts it first on PATH for every target, so that the bench commands
that signoff runs use it too. Nothing is installed into the system's Python.

The test command builds what is built from source (the virtual environment, the Verilog-A model and the
band-pass layout), runs the tests, prints the open list, and runs the whole sign-off on every
configuration in signoff/ (`signoff/gamma_channel.toml`, the channel, and `signoff/bandpass.toml`, the drawn
band-pass):

    make check

The main job, the nominal channel at tt on 100 pA and 50 pA, 50 Hz tones, shows each stage as it runs
(operating points, trim sweeps, tones) and prints the trim code, f0 before and after trim, the zero-input
output and the settled outputs. It draws the band-pass first and simulates it from its extraction. Like
every `signoff sim`, it exits non-zero while a row that it judges is missed:

    make channel

Both commands run from a fresh clone on a machine that has the tools below, with an empty HOME and a PATH
that holds only the system's folders and signoff's:

    env -i HOME="$(mktemp -d)" PATH="$(dirname "$(command -v signoff)"):$(getconf PATH)" PDK_ROOT=/opt/pdk make check

CI runs `.ci/run`, which installs Debian's make and python3-venv where they are missing, checks that the
tools are present and calls `make check`.

Other targets:

| Target | What it does |
|---|---|
| `make model` | compiles model/gamma_channel.va with OpenVAF into build/model (the model bench compiles its own copy) |
| `make layout` | draws the band-pass into build/gds/bandpass.gds |
| `make layout-png` | renders doc/layout.png from it |
| `make tables` | regenerates the gm/ID tables in doc/ |
| `make floor` | the numerical-floor run of the channel and selectivity benches, reltol and step cut tenfold (doc/floor.rst) |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (doc/crossings.rst) |
| `make records` | the long records with the model at one corner, with transistor points (doc/records.rst) |
| `make powerup` | power-up from every node at 0 V on transistors at each corner (doc/datasheet.md) |
| `make startup-samples` | the start-up bench at both ramps over ten mismatch samples at each corner (doc/design_notes.rst) |
| `make plots` | the datasheet's plots from a named whole run and a named records run |

The channel has no logic, so it has no logic bench, no Icarus reset test and no OpenROAD flow, and
signoff has no configuration of kind block for it. The comparator-and-AND decision that will use its
output belongs to later work.

## Tools

The project needs ngspice 45 with libngspice, the IHP SG13G2 PDK under `PDK_ROOT`, python3 (3.11 or
3.13) with its venv module, the packages in requirements.txt (gdstk for the layout), which the Makefile
installs into build/venv, KLayout, Magic and Netgen for the drawn band-pass's DRC, extraction and LVS,
OpenVAF for the Verilog-A model, and `signoff`, the machine's sign-off command, which runs every check of
the sign-off.

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every row not yet met and every part not yet built.

## Documents

- doc/datasheet.md: what the IP does, its ports, conditions, every row with its worst figure, the trim,
  power-up, the behavioural model and the main curves
- doc/records.rst: the long records with the model, with their commands and failures

- doc/design_review.rst: the reviews of the plan, the first cut, the landed channel and the margins
  landing, with the test or run that covers each finding and its status
- doc/design_notes.rst: design failures met while building, with cause and fix
- doc/bench_times.rst: time of each bench and of the whole sign-off run
- doc/floor.rst: the numerical-floor run against the sign-off's tolerances
- doc/crossings.rst: the shortest benches at the crossings of the ranges
- doc/noise.rst: the biggest noise contributors of the band-pass at each corner
- doc/devices.rst: slope factor and gate drive of the main devices at I0 and I0_lp
- doc/gmid_table.csv, doc/gmid.png: gm/ID tables, generated by `make tables` (gamma.tables)
- doc/layout.png: the drawn band-pass, generated by `make layout-png` (layout/render.py) from the GDS
  that layout/bandpass.py writes
- doc/bandpass_corners.png, f0_conditions.png, trim_law.png, energy_amplitude.png, energy_frequency.png
  and energy_burst.png: the datasheet's curves, generated by `make plots` (doc/plots.py) from the runs
  that the datasheet names
