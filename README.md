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
| iin | input | near vdc, which is 0.34 V at tt (code 66), 0.23 V at slow_cold (code 112) and 0.51 V at fast_hot (code 26), each at the corner's own temperature and supply (model bench of the clean-clone CI run of commit e3019c7, extracted band-pass core) | signal current, class A down to -I0 |
| iout | output | a 5/10 um lv nmos diode load | I0_lp + I_ped + energy output, 60.2 pA at zero input at tt (channel bench of the CI run of commit e3019c7) |
| ibp | output | a 5/10 um lv nmos diode load | a copy of the band-pass current, I0 + ibp, read by the trim procedure |
| iref | output | a 5/10 um lv nmos diode load | a copy of I0_lp + I_ped that the next stage subtracts from iout |
| trim0 to trim6 | input | 0 or vdd | static trim code, trim0 the least significant bit, mid-code 64; every bias current is (54 + code)/118 of its mid-code value |

## Results

The tables are the spec/table.md of the two `signoff run`s in the clean-clone CI run of commit e3019c7
(2026-12-26, started 02:33 UTC, `CI=true bash .ci/run` with an empty HOME and a plain PATH, 1701 s on 8
cores). That run ended in SIGNOFF PASS for signoff/bandpass.toml and SIGNOFF OPEN for
signoff/gamma_channel.toml. The one row that fails, ref_offset, stands in signoff/pending with its best
figure; every other row of the specification and of the project's own is met at every corner, and the
stretch rows thd and dynamic_range are met too. signoff/pending also holds two open items of the
project's own that no row of this run fails: floor_selectivity (the 10 Hz output has no numerical floor)
and model_overload (the model stops on tones of 200 pA and more). The faults check caught the two planted circuit faults of
the channel (start-up injection, low-pass compensation) and the layout fault of the band-pass.

Where the figures come from:

- From the extracted band-pass core, with every other block from its schematic: f0_trimmed,
  f0_fixed_code, q, noise and headroom (bandpass bench; headroom is judged at the bench's own operating
  points from the netlists that it simulated, so the band-pass's devices are the extracted ones),
  ratio_100_50, energy_out_typ, energy_out, ref_offset and the own rows q_samples, trim_code_margin,
  energy_out_samples, zero_out_sigma and lp_class_a (channel bench, ten mismatch samples at each corner
  besides the plain corner), rejection_10hz (selectivity bench), power (power bench, at mid-code (64),
  before trim) and thd. signoff's status column says "on the schematic" for these rows because the other
  blocks have no layout.
- From the model against those transistors: model_agreement (model bench). From the model alone:
  dynamic_range, whose noise is fitted to the transistors' `.noise` at the same corner.
- From the schematic alone: loop_stability (loops bench), whose bench probes the schematic's instance
  names inside the band-pass, and leak_lp (leakage bench), which has no band-pass in it.
- From the bias blocks alone (schematic): startup and the four trim rows trim_step, trim_step_own,
  trim_low_end and trim_high_end (code 127) (trimlaw bench).
- q_drawn (signoff/bandpass.toml): the drawn band-pass alone, from its extracted netlist.

The channel, signoff/gamma_channel.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim at 27 C and 0.7 V, each process corner (extracted core) | at least 48.5, at most 51.5 | 50.189 | Hz | tt temp=27 vdd=0.7 | 50.015 | 50.189 | met on the schematic |
| f0 with the code trimmed at 27 C and 0.7 V held over 0 to 50 C and 0.65 to 0.8 V | at least 45, at most 55 | 53.485 | Hz | tt temp=50 vdd=0.8 | 46.566 | 53.485 | met on the schematic |
| band-pass Q | at least 1.7, at most 2.3 | 1.9812 |  | fast_hot | 1.9812 | 2.0066 | met on the schematic |
| settled output for 100 pA over that for 50 pA peak at 50 Hz, every corner and mismatch sample | at least 3.4, at most 4.6 | 3.971 |  | slow_cold sample 6 | 3.971 | 4.0237 | met on the schematic |
| settled output for a 10 Hz tone below that for a 50 Hz tone of equal amplitude, after trim | at least 30 | 37.661 | dB | slow_cold | 37.661 | 40.002 | met on the schematic |
| input-referred noise over 1 to 100 Hz at the band-pass output, rms (schematic .noise estimate) | at most 1.5 | 0.81872 | pA | fast_hot | 0.65464 | 0.81872 | met on the schematic |
| supply power at 0.7 V and 27 C | at most 30 | 21.382 | nW | fast_hot temp=27 vdd=0.7 | 12.559 | 21.382 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone at the typical corner (16.7 pA nominal) | at least 13.3, at most 20 | 15.628 | pA | tt | 15.628 | 15.628 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone after trim, every corner | at least 10, at most 25 | 14.278 | pA | fast_hot | 14.278 | 15.628 | met on the schematic |
| smallest phase margin over the channel's local feedback loops | at least 45 | 66.449 | deg | fast_hot | 66.449 | 67.466 | met on the schematic |
| bias core within 10% of its final current after a supply ramp of 10 us and of 10 ms | at most 20 | 10.518 | ms | slow_cold ramp_time=0.01 | 0.19102 | 10.518 | met on the schematic |
| model against transistors, settled output for a 100 pA, 50 Hz tone | at most 10 | 3.3498 | % | fast_hot | 0.93137 | 3.3498 | met on the schematic |
| band-pass THD for a 100 pA peak input (transistors) | at most 1 | 0.24877 | % | slow_cold | 0.14359 | 0.24877 | met on the schematic (stretch) |
| 100 pA peak against integrated input noise (model) | at least 40 | 41.777 | dB | fast_hot | 41.777 | 43.721 | met on the schematic (stretch) |
| zero-input iout less iref, a quarter of the 16.7 pA full-scale output, so the next stage can subtract the pedestal | at most 4 | 23.325 | pA | slow_cold sample 4 | 1.7185 | 23.325 | missed on the schematic |
| smallest drain-source voltage over the saturated devices of the signal path and bias lines, in thermal voltages | at least 4 | 4.5608 | UT | fast_hot temp=50 vdd=0.65 | 4.5608 | 5.1135 | met on the schematic |
| largest trim step as a percent of the mid-code trimmed current | at most 2 | 0.85011 | % | fast_hot | 0.84931 | 0.85011 | met on the schematic |
| largest trim step as a percent of the trimmed current at its own code, over all 128 codes | at most 2 | 1.8493 | % | slow_cold | 1.8469 | 1.8493 | met on the schematic |
| code 0 trimmed current over the mid-code current | at most 0.7 | 0.45841 |  | fast_hot | 0.45792 | 0.45841 | met on the schematic |
| code 127 trimmed current over the mid-code current | at least 1.3 | 1.5332 |  | fast_hot | 1.5332 | 1.5336 | met on the schematic |
| band-pass Q at each corner and over its ten mismatch samples, within the specification's 2 +- 15 % | at least 1.7, at most 2.3 | 1.838 |  | fast_hot sample 1 | 1.838 | 2.0813 | met on the schematic |
| codes between the trimmed code and the nearer end of 0 to 127, at each corner and over its ten mismatch samples | at least 4 | 7 |  | slow_cold sample 9 | 7 | 63 | met on the schematic |
| settled output for a 100 pA peak, 50 Hz tone after trim, at each corner and over its ten mismatch samples, within energy_out's limits | at least 10, at most 25 | 11.042 | pA | fast_hot sample 3 | 11.042 | 19.799 | met on the schematic |
| sigma of the zero-input output over the ten mismatch samples at each corner | at most 10 | 6.4845 | pA | fast_hot, sigma of 10 samples | 5.5595 | 6.4845 | met on the schematic |
| zero-input current of the LOG_lp diode, at least half an I0_lp unit, at each corner and over its ten mismatch samples | at least 14 | 39.533 | pA | slow_cold sample 2 | 39.533 | 78.559 | met on the schematic |
| largest gate current drawn from a node of LOG_lp, the low-pass or EXP_out at mid-code, 1% of I0_lp | at most 0.3 | 0.26245 | pA | fast_hot | 0.054807 | 0.26245 | met on the schematic |

The drawn band-pass, signoff/bandpass.toml (DRC clean, LVS matched with 47 devices and 7 ports, and the
planted layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band-pass Q of the drawn biquad alone, from its extracted netlist | at least 1.7, at most 2.3 | 2.0351 |  | fast_hot | 2.0077 | 2.0351 | met |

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
