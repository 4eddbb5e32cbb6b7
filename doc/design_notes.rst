Design notes
============

Each note records a design failure met while the channel was built, with its cause and the fix that the
design now carries. Figures name the run that made them.

The lv nmos cannot mirror picoamperes
-------------------------------------

The first current sinks were lv nmos diodes and legs. The kit's long lv nmos is close to depletion: a 5/5 um
device carries 0.94 nA at VGS = 0 at tt, and even a 0.15/20 um device carries 300 pA at VGS = 0 at ff, 50 C
(single-device sweeps at VDS 0.2 V, gamma.tables). A diode at 300 pA would need a negative VGS. Every
picoampere mirror and sink is therefore a thick-oxide hv device (hv nmos 5/5 um for I0, 0.5/5 um for I0_lp,
hv pmos for the sources). The hv gates also remove the gate leakage of the thin oxide from the bias lines.
Only the exponential devices, which must be lv, stay thin-oxide.

The flipped follower needs a thick-oxide feedback device
--------------------------------------------------------

Every E cell holds the shared source of its two lv pmos with a flipped voltage follower. The input device
stays saturated only if the feedback pmos has a VSG at least 4 UT above its own VSD. The first cut used a
narrow, long lv pmos (0.3/10 um, 0.15/20 um at I0_lp) as the feedback device, with the source node one
wide-diode drop (Vx, lv pmos 10/1 um) below vdd. The review of the first cut (Design review, Review of the
first cut, D2) measured that level scheme: at fast_hot the Vx diode gave 18 to 23 mV (0.7 UT), so every
feedback device ran in triode, and at slow_cold the hv nmos diodes under the lv pmos outputs left the
squarer's E+ outputs 2.6 UT and the E- inputs 2.2 to 3.5 UT of VSD.

The fix has three parts (commits a6b50a1 and 11dcd59):

- Vx is the core current times a second rhigh of about twice R (bias_core, xrx), so it is 5 UT and PTAT
  at every corner and no longer a diode drop that collapses at ff and 50 C.
- The feedback device is an hv pmos (24/6 um at I0, 6/5 um at I0_lp, 32/8 and 64/16 um in the squarer)
  whose VSG lies between Vx + 4 UT at ff, 50 C and vdd - 4 UT at ss, 0 C, 0.65 V. The hv pmos has no gate
  leakage on the follower's high-impedance node.
- The hv nmos diodes under the lv pmos outputs have a W/L of 2 to 10 (the E- mirror 20/2 um, the
  squarer's subtracting mirror 56/14 um), so their VGS leaves the lv pmos above them at least 4 UT at
  ss, 0 C, 0.65 V.

The headroom bench prints the smallest VDS over UT of every saturated device of the signal path and the
bias lines at the operating point, and the device that sets it. In the clean-clone CI run named in the
README (schematic channel) it gave 4.91 to 5.05 UT at tt, 4.92 to 5.21 UT at slow_cold (smallest at 0 C
and 0.65 V, the sink xn1 of the low-pass cell xlp.xfw) and 4.77 to 4.86 UT at fast_hot (smallest at 0 C
and 0.65 V, the feedback device xp3 of the squarer's LOG compressor xsq.xlsq), over 0 and 50 C and 0.65
and 0.8 V at each corner.

The DC operating point falls into a collapsed state
---------------------------------------------------

A plain `op` of the whole channel fails through Newton, gmin stepping and source stepping, and ngspice's
transient op then returns a collapsed state (the band-pass output near ground, ibp at several nA, the core
nearly off). A log-domain state far from vdc carries an exponentially large or small current and recovers
only at a rate set by I0 and the capacitor, so the low-pass takes more than 0.5 s at tt.

Newton does converge when it starts near the working state: with a `.nodeset` on every circuit node taken
from the last point of a settling transient, `op` converges in one call. Every channel bench takes its
operating point that way (gamma.bench, Channel), and since this landing it does so in one deck that is
loaded once for the whole run:

1. The deck holds the supply, the trim pins, a start level for every state capacitor and a node set on
   every circuit node as parameters. A child process loads the same deck once to list its circuit nodes,
   and nothing else is taken from it. Every change of condition, code or node set is an `alterparam`
   followed by `reset`, with the temperature set again by `option temp`.
2. The first point of a run comes from a 50 ms power-up transient (`uic`, the supply ramped over 10 us so
   that the start-up kick fires), which gives vdc, vdc_lp and I0. The trim's unit line and the mirror line
   charge their gates from nanoamperes, so the bias needs tens of milliseconds to settle.
3. The settling transient then starts from a DC point with the state capacitors held at the levels that
   the bias gives (.ic on the internal node of each cap_cmim, because the kit's 55 mOhm series resistor
   lets the outer node follow an internal node that starts at 0 V) and node sets from the power-up
   transient's end, so the bias does not start again inside it. A settling transient that powered the
   bias up from 0 V left the low-pass states 0.3 V off after 0.2 s (a scratch run at tt on the work tree),
   because the low-pass cells carry no current until the bias lines are up.
4. Newton runs from node sets on the transient's last point. A point reached through gmin stepping,
   source stepping or the transient op is refused, and so is a point whose core current is not above
   1 nA, whose vdc is more than 10 mV from the bias levels, or whose ibp is not within 0.5 to 2 times I0
   (a tenth of the current through the mirror diode's ten units). The transient's end and the point must
   agree on the bias nodes within 1 mV, which shows that the bias had settled.
5. A new code or new conditions take their bias levels from the held point reached from the last
   operating point, so only the first point of a run needs the power-up transient, and a point kept for
   a code is reused when the trim comes back to it.

The mismatch draws of three devices (the core diode and two devices of the input compressor) are read
after every reset and must equal those read at the load, so a run of one sample never changes its sample
(gamma.operating, check_same_draws). If Newton fails after 50 ms of settling, or the bias nodes disagree
by more than 1 mV, the transient is run again for 0.2 s and then 0.6 s.

A node held by `.ic` carries no node set. With both on the state capacitors and the trim pins, the first
point of a tone transient from the operating point missed Newton at fast_hot, 50 C and 0.8 V, code 22,
fell through gmin and source stepping to ngspice's transient op and started the tone from a collapsed
state, while a plain `op` from the same node sets converged at once. Without the node sets on those nodes
that first point needs dynamic gmin stepping and lands on the operating point. A transient without `uic`
holds the .ic nodes during its first point, so the capacitor levels are set to the operating point's own
values before every tone, and every tone checks that its first point is the operating point.

AC sweeps, `.noise` and the tone transients all start from this point, so the trim reads AC sweeps of the
test port and the noise row has a figure. The temperature of each analysis is set with `option temp` and
the supply and trim pins by parameters, so the deck text is the same at every condition of a run.

The trim reads AC sweeps
------------------------

The first cut read step responses of the test port ibp, because it had no operating point, and needed
120 ms of waiting after each code change. Each trim sweep is now an AC sweep of i(vmibp) from 10 to 320 Hz
at 60 points a decade. The fit takes 0.6 to 1.7 times the phase-zero frequency, where the input node's and
the expanders' parasitic poles still leave the response within a few percent of a biquad.

The bias state stalled the time step
------------------------------------

The first bias-state run started the bias blocks with `uic` at reltol 1e-5, with the trim pins on their
own sources. At ss with the bcs resistor and capacitor corners the time step collapsed at 0.13 ms on a
trim pin's branch current. The power-up transient of the channel deck ramps the supply over 10 us, as
the startup bench does, with the trim pins started at their levels by .ic, at the tone benches' reltol.

The 10 Hz output needs a silent transient as its reference
----------------------------------------------------------

The zero-input output of the operating point and the mean of a silent tone transient of 0.36 s differ by
0.004 pA at tt, the Newton tolerance of the point against the transient's own error. That is 0.1% of the
50 Hz outputs but 2.6% of the 0.16 pA output at 10 Hz. The selectivity bench therefore subtracts the mean
of a silent transient of the same length and tolerances, and the channel bench keeps the point's value.

The floor's cost is the step, not reltol
----------------------------------------

An earlier version of this note said that the whole channel needs about 25 Newton iterations a time
point at reltol 1e-5 against 3.3 at 1e-4, and the tone benches were set to reltol 1e-4 on that ground,
against the numerical-floor budget of the Gamma channel architecture (Budgets). On the circuits of this
landing that no longer holds: in one ngspice session on the settled channel at tt, a 50 ms silent record
took 5087 Newton iterations at reltol 1e-5, about two a time point, no more than at 1e-4 (Numerical floor,
in doc/). The floor run (`make floor`) is ten times slower than the sign-off's benches because of its
tenfold shorter step: 1066 s for the channel against 108 s (`make channel`).

The floor run also needed more than ngspice's default 100 Newton iterations for the operating point from
the node sets at reltol 1e-5: at code 27 of the trim it fell through to gmin stepping, which the channel
refuses, after every settling length. The options now set itl1 = 500, and the same run then took its
point at once (gamma.bench, OPTIONS).

The floor run moved every channel figure by less than a tenth of its tolerance, so the channel bench
keeps reltol 1e-4. It moved the rejection by 1.44 dB, more than a tenth of its margin, and the move lies
in the 10 Hz output: reltol 1e-5 alone moves that output by less than 1 fA, a 5 us step by 1%, a 2 us
step by 14% and a 1 us step by 7%, so it scatters with the step rather than converging. The selectivity
bench runs its 10 Hz pair at reltol 1e-5, and the floor of the 10 Hz output stays open (signoff/pending,
floor_selectivity).

Small gates on the low-pass nodes latched the low-pass
------------------------------------------------------

Shrinking the low-pass exponential devices from 0.5/50 um to 0.15/15 um, to cut thin-oxide gate leakage on
the 30 pA nodes, left the low-pass output at 0.11 V with 15 nA at iout, and the state held through a 0.3 s
transient at tt. The 0.5/50 um devices were restored at the time. The cause was the bench, not the
circuit: the settling transient started the bias lines from 0 V under preset state capacitors, the squarer
pulled vlpin to 0 V meanwhile, and the low-pass was left far from its state when the bias came up. With the
settling transient started from a held DC point (The DC operating point falls into a collapsed state,
above) the same small devices settle at every corner.

The leakage bench (benches/leakage.py, row leak_lp at most 0.3 pA, 1% of I0_lp) sums the gate current
that PSP reports (ige, checked against a series source on a 2/20 um and a 0.5/50 um lv pmos at ff and
50 C: 51.34 against 51.34 pA and 0.642 against 0.643 pA) over every gate on every node of LOG_lp, the
low-pass and EXP_out. With the 0.5/50 um pairs it read 2.47 pA at fast_hot on vlpo (vlpin 2.00 pA, v1
0.73 pA). Pairs of 0.5/10 um leaked 0.25 pA at fast_hot but left an E+ output 2.9 UT of VSD at fast_hot,
50 C and 0.65 V, because their higher W/L lowers the VSG that sets that VSD. Pairs of 0.15/15 um keep
W/L at 0.01 on a tenth of the gate area and read 0.088, 0.039 and 0.165 pA at tt, slow_cold and fast_hot
(leakage bench, schematic, work-tree runs). At 2.25 um2 a pair has a sigma VT of about 1.5 mV, so the
zero-input output spreads more over the samples (The reference output misses the zero-input output,
below).

Narrow devices do not scale by width
------------------------------------

The first pedestal was one hv nmos of 1.67/5 um beside the 0.5/5 um I0_lp unit, meant as 3.33 units. The
reference copy built the same way gave 88 pA in place of 120 pA at tt, because the narrow-width effect does
not scale a 0.5 um device. The pedestal became repeated units of the I0_lp leg and the reference the same;
since this landing they are one 4/40 um hv nmos unit and two 7/35 um hv pmos units (The I0_lp chain takes
one geometry, below).

The trim mirrors a regenerated unit line
---------------------------------------

bias_trim copies about a fifth of the core current with xcopy, an lv pmos of 2/93 um that is as wide as the
core diode xpa, turns it around in a pair of 30/30 um hv nmos, and feeds it into a diode of 23 hv pmos units
(xdiode). Every leg is a finger count of that same 12/6 um unit: 54 units fixed (xbase) and 64, 32, 16, 8,
4, 2 and 1 units switched by trim6 to trim0. The trimmed current is therefore (54 + code)/118 of its
mid-code value (code 64) at every corner, and gamma.trim holds that law as (54 + code) times 0.009023 of
the core current.

The first landing's law had six bits, (28 + code)/60 of mid-code. Its steps were 1.667% of the mid-code
current, but a step is 1/(28 + code) of the current at its own code, 3.3% at code 2, where a fast_hot
sample trimmed (Design review, Review of the landed channel, E2). A step under 2% of the current at its own
code needs at least 50 fixed units, and a span of the 2.67:1 that the corners and samples used (codes 2 to
52 of that law, 30 to 80 units) then needs more than the 63 codes of six bits, so a seventh bit was added.
With 54 fixed units the largest step is 1/54, 1.85% at code 0, and the 23-unit diode puts the units that
the old codes 2 and 52 used at codes 9 and 113, with about ten codes to spare at each end.

.. list-table:: Trim law of the bias blocks alone (trimlaw bench, schematic, CI run of commit 64a6e78)
   :header-rows: 1

   * - Corner
     - Largest step (% of mid-code)
     - Largest step (% of its own code)
     - Code 0 / mid-code
     - Code 127 / mid-code
     - Mid-code current (nA)
   * - tt
     - 0.850
     - 1.849
     - 0.4579
     - 1.5336
     - 2.958
   * - slow_cold
     - 0.849
     - 1.849
     - 0.4581
     - 1.5335
     - 1.988
   * - fast_hot
     - 0.850
     - 1.847
     - 0.4584
     - 1.5332
     - 4.590

The codes that the trim chose in the clean-clone CI run of commit 64a6e78 (extracted band-pass, the rest
schematic) are listed below, for the plain corner and all ten samples of each corner.

.. list-table:: Trimmed codes, the plain corner and mismatch samples 1 to 10 (channel bench)
   :header-rows: 1

   * - Corner
     - Plain
     - Samples 1 to 10
     - Nearer end
   * - tt
     - 66
     - 64, 62, 68, 70, 66, 65, 63, 67, 72, 63
     - 55 codes
   * - slow_cold
     - 112
     - 109, 107, 115, 118, 112, 111, 108, 114, 120, 108
     - 7 codes
   * - fast_hot
     - 26
     - 25, 24, 28, 29, 26, 25, 24, 27, 30, 24
     - 24 codes

Two earlier forms failed:

- Legs that mirror vbpc directly need a W/L of 1/500 of the core diode for a unit. A 0.2/100 um lv pmos unit
  against the 2/20 um diode carries 0.73 of its W/L share at ss and 2.2 at ff (single-device runs at 3 nA),
  so narrow units cannot hold the law over corners, and 2 um wide units would need 1 mm of length.
- Thin-oxide units of 2/10 um on the regenerated line made the law bow, with steps from 1.65% at code 0 to
  1.95% at code 56 at fast_hot. Each thin-oxide unit leaks about 1.3 pA of gate current at ff and 50 C,
  and a parked leg leaks more than a running one, against a diode current of 0.8 nA. The hv pmos units have
  no gate leakage, and the steps are flat within 1.663% to 1.668% at every corner.

The extra stages raise the band-pass noise at tt from 1.10 to 1.15 pA (bandpass bench at 27 C and 0.7 V,
schematic, the first-cut trim at code 33 against this trim at code 28).

The trimlaw bench recodes the pins with alter and runs an operating point at each of the 128 codes. From the
zero guess, Newton on the bias blocks sometimes falls through to ngspice's transient operating point, which
ends on a point that is not a solution (at fast_hot code 2 it left 23 nA in xcopy and 5 pA in xnd). The
bench therefore gives every node of the chain a guess near the running state, allows 2000 Newton
iterations, and prints nothing unless the core current is above 1 nA at every code. The same fall-through
stops the channel bench at some mismatch samples: the bias-alone operating point of gamma.bench, taken
from the zero guess, lands in the transient operating point at tt samples 2, 7, 9 and 10 and slow_cold
samples 2, 7 and 9. Over all 64 codes of the bias blocks alone at tt, these seeds fall through 74 times
with this trim and 32 times (seed 9 only) with the first-cut trim. Node sets, 2000 Newton iterations, a
smaller turnaround, a 1:1 copy and narrower units did not remove it. The channel benches therefore no
longer take the bias state from an operating point of the bias blocks: they take it from a power-up
transient of the whole deck, or from a held point reached from the last operating point (The DC operating
point falls into a collapsed state, above). The trimlaw bench keeps its guesses and its
2000 iterations; at some codes its operating point still goes through gmin stepping, which it accepts
because it checks the core current at every code.

The start-up bench runs at an abstol of 1 fA
--------------------------------------------

With the core stuck off every node of the bias blocks sits at microvolts, and at an abstol of 1e-17 A the
time step of the start-up transient fell below 1 ps there, so a dead core ran past signoff's time-out
instead of printing core_dead. The start-up bench takes the core current from the diode xpa and runs at
an abstol of 1e-15 A. Together the two changes move the start-up times by at most 0.07 ms.

.. list-table:: Start-up time, core current within 10% of its final value (startup bench, schematic, the clean-clone CI run named in the README)
   :header-rows: 1

   * - Corner
     - 10 us ramp (ms)
     - 10 ms ramp (ms)
     - Final core current (nA)
   * - tt
     - 0.103
     - 7.06
     - 2.78
   * - slow_cold
     - 0.256
     - 9.48
     - 1.86
   * - fast_hot
     - 0.069
     - 5.49
     - 4.33

At the crossings outside CI the core starts in 0.075 and 6.7 ms at fast_hot and 0.65 V, and in 0.130 and
7.8 ms at slow_cold and 0.8 V (10 us and 10 ms ramps, startup bench, schematic).

The planted fault tests/faults/startup_inject_on_nb.patch drains the injection device into nb instead of
vbpc. It holds the core off at tt and slow_cold with both ramps and at fast_hot with the 10 us ramp, and
the startup row fails.

Loop gain is measured by double injection
-----------------------------------------

The loops bench copies every level of the channel that holds a flipped follower into its run folder, with
the feedback gate of each follower cut from its drain. The cut is a 1 kOhm resistor, a Norton current
source across it for the series voltage, and a current source into the gate side, all idle at zero. The
channel takes its operating point as the other benches do, and each loop then gets two AC sweeps from
0.1 Hz to 1 GHz, one for each injection. The return ratio is (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's
double injection in the form that Tian gives for a node), and the phase margin is taken at every unity
crossing, with the phase in (-180, 180] because the cut also lies on the filters' own loops.

Two ngspice traps shaped the probe:

- ngspice rewrites the word probe inside netlist lines (a node named probe1_x reached the parser as
  "save 1_x"), so the probe elements and nodes are named cut.
- A zero-volt source at the cut carries only gate leakage, and Newton could not settle its branch current
  to an abstol of 1e-17 A, so the probed channel had no operating point. The resistor has no branch
  current.

The first run of the bench, on the first cut's followers (lv pmos feedback devices of 0.3/10 um, no
compensation), gave a smallest phase margin of 9.2 deg at tt (xdut.xsq.xsqc at 25.7 kHz), 10.5 deg at
slow_cold and 26.9 deg at fast_hot, and every follower missed the 45 deg of the specification's
stability row. The band-pass, LOG and EXP loops crossed near 35 kHz with 20 to 25 deg, the low-pass
loops near 5 to 11 kHz and the squarer loops near 22 kHz. The follower had its dominant pole at the
drain node d, which carried only the small feedback gate and the wire, and its second pole at the
shared source s, which carries the gate capacitance of both 40 um2 exponential devices, so the two poles
sat within a factor of about two.

The fix (commit 11dcd59) makes the pole at d dominant. The hv pmos feedback devices that the headroom
needed (24/6 um at I0, 32/8 and 64/16 um in the squarer) put 144 to 1024 um2 of gate on d, and each LOG
compressor carries a cap_cmim from d to ground (20/20 um, 40/40 um in the squarer's), because its diode
node also drives the gates of the next stage. The loops bench then gave, in the clean-clone CI run
of commit 5945d08 (schematic channel, since the bench probes the schematic's instance names), 59.6, 60.7
and 58.2 deg at tt, slow_cold and fast_hot, set by the low-pass cell xlp.xdmp each time. Since the LOG_lp
compensation capacitor was cut from 30/30 to 22/22 um (The low-pass compressor rectified the squarer's
ripple, below), the LOG_lp follower sets the margin:

.. list-table:: Smallest phase margin over the 20 follower loops at mid-code (loops bench, schematic, work-tree runs with the 22/22 um capacitor)
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Loop that sets it
     - Crossover (Hz)
     - Next smallest
   * - tt
     - 53.0
     - xdut.xloglp (log_compressor)
     - 676
     - xdut.xlp.xdmp 59.4, xdut.xlp.xfw 60.2
   * - slow_cold
     - 55.2
     - xdut.xloglp (log_compressor)
     - 465
     - xdut.xlp.xdmp 60.5, xdut.xlp.xfw 60.7
   * - fast_hot
     - 50.6
     - xdut.xloglp (log_compressor)
     - 1045
     - xdut.xlp.xdmp 58.0, xdut.xsq.xlsq 58.4

The band-pass loops cross at 3.7 to 7.5 kHz with 71.9 to 74.2 deg (CI run of commit 5945d08). After the
LOG_lp follower, the low-pass cells, which carry the smallest feedback devices (3/21 to 6/5 um at I0_lp),
have the least margin at every corner.

The low-pass compressor rectified the squarer's ripple
------------------------------------------------------

The first run of the model bench (`signoff sim signoff/gamma_channel.toml model --corner tt`, extracted
band-pass, the rest schematic) put the model 8.4% below the transistors: 16.30 against 17.80 pA for the
100 pA tone. The channel's output also grew faster than the square of the amplitude (ratio_100_50 of 4.19
at tt in the CI run of commit 5945d08). A 0.5 s run of the channel at tt with the LOG_lp diode current
probed showed that the squarer's mean output was 16.93 pA, close to its static law, but that iout rose by
17.80 pA, so the low-pass path passed the squarer's output with a gain of 1.05 under the tone and 0.945 at
DC.

The low-pass path alone (the model bench's energy block, fed a DC current or the same mean with a 100 Hz
ripple at its input) showed the cause. With the ripple, its mean gain rose from 0.946 to 0.985, 1.016 and
1.077 at ripples of 8.5, 17 and 34 pA at tt, and to 1.046 at 17 pA at slow_cold (scratch runs of the energy
block on the work tree, a 0.5 s transient for each ripple, the mean over its last 0.1 s). The LOG_lp compressor's
flipped follower runs on I0_lp (28 pA), and its 30/30 um compensation capacitor put its crossover near
300 Hz. A follower that lags the 100 Hz ripple lets its shared source move with the signal, and the
compressor's exponential then rectifies the ripple.

The fix is a 22/22 um capacitor, which the loops bench ranks as follows at mid-code:

.. list-table:: LOG_lp compensation against ripple gain and loop margin (work-tree runs, schematic)
   :header-rows: 1

   * - Capacitor
     - Mean gain with a 17 pA ripple, against DC, tt
     - Same at slow_cold
     - xloglp phase margin (deg), tt / slow_cold / fast_hot
   * - 30/30 um (first cut)
     - 1.016 against 0.946
     - 1.046 against 0.962
     - 62.7 at tt
   * - 22/22 um (taken)
     - 0.970 against 0.946
     - 0.989 against 0.962
     - 53.0 / 55.2 / 50.6
   * - 20/20 um
     - 0.963 against 0.946
     - not run
     - 50.0 / 52.1 / 47.8
   * - 17/17 um
     - 0.957 against 0.947
     - not run
     - 45.2 at tt
   * - 10/10 um
     - 0.951 against 0.947
     - not run
     - 35.5 at tt

A smaller capacitor tracks the ripple better but loses phase margin, as the table shows. The 22/22 um
capacitor kept 50.6 deg at fast_hot and left a ripple error of about 3% at slow_cold.

The trade was then moved by giving the follower more current rather than less capacitance. Its reference
device and sink are now four fingers of the I0_lp unit (log_compressor, units = 4) behind a 28/28 um
capacitor, and it crosses over at 821 Hz with 82.2, 83.0 and 81.4 deg at tt, slow_cold and fast_hot (loops
bench, schematic, work-tree runs), so the weakest loop of the channel is no longer in the low-pass path.
Two attempts came first (work-tree runs on the 0.5/50 um pairs):

- A 12/12 um lead capacitor from d to s with an 18/18 um compensation capacitor lifted the margins to
  59.0 to 60.7 deg, but the model bench at tt read 2.76% against 2.46%, because the lead adds an in-phase
  conductance at the shared source and the compressor rectifies more. Not taken.
- Four units behind 28/28 um, taken: the weakest loop read 57.0 to 59.6 deg, the model bench 0.20%, 1.79%
  and 3.15% at tt, slow_cold and fast_hot.

The planted fault tests/faults/lowpass_compensation_too_large.patch gives LOG_lp the squarer compressor's
settings, one unit and a 40/40 um capacitor. Its follower then crosses over near 270 Hz, rectifies the
ripple, and the model bench read 20.6% at tt on a patched copy.

The kit's well tie isolated the wells of the drawn band-pass
------------------------------------------------------------

The first drawn band-pass placed the kit's ntap1 cell beside the hv pmos feedback device of each E cell.
That cell carries an nBuLay square under its N+ tie, and under `signoff run signoff/bandpass.toml` DRC
flagged NBL.a, NBL.b and LU.a, and LVS found the wells unmatched: the buried layer made the tie's well a
region of its own, so the feedback device's well had no tie in the extracted netlist. layout/bandpass.py
now draws its own N+ tie (activ inside nwell by 0.24 um, metal 1 and a contact grid at 0.34 um pitch)
with no buried layer. LU.a asks for a tie within 20 um of every P+ diffusion, and the 24/6 um feedback
devices are taller than that, so each E cell's tie is as tall as its feedback device and its well is
drawn over both. With that change the same run gave DRC clean, an LVS match and SIGNOFF PASS.

The schematic's estimated wire loads (10 fF on each band-pass state node and 5 fF on the s, d and m nodes
of each E cell) have no device in any layout, so they were taken out of circuits/bandpass.sp,
circuits/eplus.sp and circuits/eminus.sp (commit 11dcd59). The band-pass's loads now come from its
extraction. The E cells that the squarer and the low-pass use carry no wire estimate since then, and those
blocks are not drawn yet.

The tall mirror pair lay out of reach of its substrate ties
-----------------------------------------------------------

LU.b asks for a substrate tie within 20 um of every part of an N+ diffusion outside NWell. The E- cell tied
its mirror pair only from below, and its sink from the left. In xfw the pair is 40/4 um, so the middle 8.1
um of both devices lay more than 20 um from either tie, at (216.07, 364.75) and (221.35, 366.238) in the
layout of commit 2bc61b1. The sign-off's DRC runs two of the kit's decks. The main deck flags an N+ shape
under LU.b only when no part of it lies within 20 um of a tie, and the maximal deck has no LU.b, so the
sign-off passed that layout. Each E- cell now carries a second 1 x 1 um ptap on the left of its mirror pair
at mid-height, joined to xn2's source strip by a Metal1 stub. A KLayout run that grows the ties by 20 um and
subtracts them from each diffusion (LU.b and, for the P+ in NWell against the N+ well ties, LU.a) finds
nothing left on the layout of commit e3019c7, and LU.b finds nothing with the ties grown by 14 um either.
This reading is not part of CI.

The drawn array's dummy units looked like state capacitors
----------------------------------------------------------

The channel benches start every state capacitor of the band-pass and the low-pass at its level, and
find those capacitors as the cap_cmim instances of the two levels. The extracted band-pass also holds the
dummy units of the common-centroid C1:C2 array, with both plates on ground, and the first run on the
extracted core asked for a start level of a capacitor on gnd. gamma.bench.state_capacitors now skips a
cap_cmim whose top plate is gnd or 0 (tests/test_capacitors.py).

A singular matrix stopped one slow_cold sample
----------------------------------------------

At slow_cold sample 7 the first operating point at 0 C and 0.65 V, after 50 ms of settling, stopped with
ngspice's "singular matrix" warning at the shared source of the low-pass damping cell (xdut.xlp.xdmp.s),
and the channel bench failed, so ratio_100_50 had no value for that sample (`signoff sim
signoff/gamma_channel.toml channel --corner slow_cold`, work tree). The settling loop retried a longer
transient only after a point that Newton reached through a fallback, not after an ngspice error in the
same `op`. A singular Newton matrix is the same kind of miss, so Channel.settle now treats it as one and
settles for 0.2 s; the last attempt still raises. The same sample, run again on its own with the kit's
sample-7 header, took its point after 0.2 s and gave ratio_100_50 4.236, out_100pa_pa 17.36 pA and
ref_offset_pa 7.42 pA. Every check of the point is unchanged.

The reference output misses the zero-input output
-------------------------------------------------

The own row ref_offset asks that zero-input iout less iref stay within 4 pA at every corner and over the
ten mismatch samples. It is missed, and three attempts are recorded here. Figures come from single runs
in the work tree (`signoff sim signoff/gamma_channel.toml channel --corner tt`, extracted band-pass, the
rest schematic) unless said otherwise.

1. Matching sizes for the I0_lp level (commit 11dcd59): I0 legs of 10/10 um, I0_lp legs, pedestal and
   LOG_lp and EXP_out references of 4/40 um hv nmos, reference units of 7/35 um hv pmos, the squarer's
   copy of 28/14 um and its subtracting mirror of 56/14 um. At tt: 4.72 pA at the nominal point and 1.62
   to 22.8 pA over the ten samples (sigma 6.24 pA); slow_cold nominal 6.29 pA; fast_hot nominal 2.51 pA
   and 0.32 to 17.7 pA over its samples. This is the design as it stands and the best figure.
2. The squarer's exponential devices doubled in both sizes (3/30 to 6/60 um), its sinks and subtracting
   mirror enlarged with them and the squarer's input expander at 4/40 um: the channel had no operating
   point, because its settling transient did not settle (the squarer's nodes still moving after 0.2 s,
   xsqa's follower drain at 0.059 V). Not taken.
3. The squarer's hv copy (xnx and xsqa's sink) and its subtracting mirror (xna, xnb) at four times their
   area, W and L doubled: 1.80 to 22.6 pA over the ten tt samples (sigma 6.74 pA), no better than
   attempt 1, and the 100 pA output rose to 20.85 pA, above the 20 pA of energy_out_typ. Not taken.

Attempt 3 rules out the squarer's hv devices as the main cause, which an estimate from the kit's
mismatch parameters had suggested (sigma VT of 7 mV um over the root of the area for hv nmos). The
operating point of the nominal tt channel (the channel bench's own deck, run again on its own with `op` and
device currents printed) shows where the nominal 4.72 pA comes from: the LOG_lp diode carries 140.9 pA,
within 0.6 pA of iref (141.5 pA), so the squarer's zero-input residue is small, but iout is 136.8 pA,
2.9% lower, because the low-pass output level vlpo sits 0.97 mV above its input level vlpin. That level
shift is one of the low-pass E cells' systematic offsets: its five cells have feedback devices and
mirrors of four different sizes, chosen for headroom and loop margin. The sample spread points at the
same chain: the LOG_lp, low-pass and EXP_out exponential devices are lv pmos of 0.5/50 um (25 um2),
whose pairs have a sigma VT difference of 0.62 mV in the kit's mismatch model (2.2 mV um for lv pmos),
about 2% of the current each, which over four pairs is about 5.5 pA at 137 pA.

The next attempt, after the whole specification is built, is therefore in the I0_lp level: low-pass
cells with one size of mirror and feedback device, or a reference taken through a replica LOG and EXP
pair of the same kind, and exponential devices of the I0_lp level large enough for 0.5% pairs, with the
loops, start-up and settling of the low-pass checked again. The row stays in signoff/pending.

The I0_lp chain takes one geometry
----------------------------------

The 0.15/15 um exponential pairs that had cut the gate leakage on the I0_lp nodes (Small gates on the
low-pass nodes latched the low-pass, above) tripled the chain's mismatch: over ten samples at each corner
the zero-input output spread with a sigma of 28 to 35 pA (Design review, F1). The kit draws each lv pmos
with a sigma VT of 2.2 mV um over the root of its area and an absolute width error of 4 nm, so a
0.15/15 um device is off by about 4.4 % of its current from VT and 2.7 % from its width. About eleven
devices set the chain's DC gain, and the gain error multiplies the whole LOG_lp diode current, I0_lp
plus the pedestal plus the squarer's offset. Three sizings were run (`signoff sim
signoff/gamma_channel.toml channel --samples 10` at each corner, and the leakage and model benches, in
the work tree, extracted band-pass, the rest schematic):

1. Every pair of LOG_lp, the low-pass and EXP_out, and the vdc_lp replica, at 0.3/30 um, the low-pass
   E- mirrors at four and sixteen times their area, the pedestal at one I0_lp unit and iref at two: sigma
   of the zero-input output 6.21 pA over the tt samples, but the four gates on vlpo drew 0.385 pA at
   fast_hot, over the 0.3 pA of leak_lp (vlpin 0.265 pA, v1 0.226 pA). Not taken.
2. The same at 0.25/25 um: sigma 6.60, 6.16 and 7.51 pA at tt, slow_cold and fast_hot, and 0.244 pA on
   vlpo. But the model bench's low-pass fit missed by 11.1 % of its peak at tt, against the 5 % that
   gamma.model allows: the enlarged mirrors put their gate capacitance, several pF on a node carried by
   I0_lp, at a pole within a decade of the 5 Hz corner. Not taken.
3. 0.25/25 um pairs with the low-pass mirrors at their earlier sizes (24/12 um in xin, 10/5 um in xdmp
   and xfw): sigma 5.88, 5.56 and 6.48 pA, the 100 pA output 11.03 to 19.80 pA over the 30 samples, the
   model inside its fit, and leak_lp 0.244 pA. Taken.

The clean-clone CI run of commit 64a6e78 gives the same spread over the ten samples of each corner
(channel bench, extracted band-pass, the rest schematic; sigma is the sample standard deviation over the
ten samples, as the own row zero_out_sigma takes it):

.. list-table:: Spread over ten mismatch samples at each corner (channel bench, CI run of commit 64a6e78)
   :header-rows: 1

   * - Corner
     - Sigma of the zero-input output (pA)
     - 100 pA output, mean and sigma (pA)
     - 100 pA output, least to greatest (pA)
     - iout less iref, signed, least to greatest (pA)
   * - tt
     - 5.88
     - 15.69, 2.89 (18.4 %)
     - 12.19 to 19.55
     - -17.74 to 4.14
   * - slow_cold
     - 5.56
     - 15.43, 3.21 (20.8 %)
     - 11.50 to 19.80
     - -23.32 to -1.97
   * - fast_hot
     - 6.48
     - 14.57, 2.46 (16.9 %)
     - 11.03 to 17.85
     - -5.21 to 17.91

The zero-input output now meets its 10 pA sigma at every corner, but the 100 pA output still spreads by
17 to 21 % over the samples, against 17 to 25 % with the 0.15/15 um chain and 13.7 % at tt with the
earlier 0.5/50 um pairs (Design review, F1). Which devices set that spread was not run down here. Every
sample stays inside energy_out's 10 to 25 pA (own row energy_out_samples), with 1.03 pA to spare at
fast_hot sample 3.

So the mirrors are not where the spread comes from, and 0.25/25 um is the largest pair that leak_lp
allows on vlpo. At 6.25 um2 a device is off by about 2.7 % from VT and 1.6 % from its width. The pedestal
dropped from four I0_lp units to one, which cuts the current that the gain error multiplies from about
140 pA to about 60 pA. One unit is enough for class A: the LOG_lp diode carries at least 39.5 pA at zero
input over the 33 runs (slow_cold sample), which the own row lp_class_a holds above 14 pA, half an I0_lp
unit. The squarer's offset, which that diode also carries, was cut at the same time with larger I0 sinks
(32.8/40 um), X mirror (40/20 um) and E+ pairs (4.2/42 um); sinks of 45/56 um left Newton short of a
fast_hot point.

The vdc_lp replica xpvdclp is now 0.25/25 um too, so vdc_lp tracks the chain's own VSG over the corners
(Design review, F5). With the replica matched, the smallest headroom was 4.47 UT, at the sinks of the second
integrator's cells xfw and xref at slow_cold, 0 C and 0.65 V, whose 3/21 um hv pmos feedback devices needed
0.545 V of VSG there. At 4.5/21 um they leave their sinks about 5 UT; the smallest headroom is then 4.56 UT,
at the lv pmos output devices xp2 of the low-pass's E+ cells xref and xfb at fast_hot, 50 C and 0.65 V
(band-pass bench, the clean-clone CI run of commit 64a6e78), and the loops keep 66.4 deg at the least.

The headroom judged by the band-pass bench first read -5.3 UT: the extraction names a device's two
channel terminals in either order, and the bench took a pmos's VSD as source less drain by name. The bench
now takes the magnitude of the voltage between them and finds a diode by its gate on either terminal.

The band-pass bench at the crossing fast_passives_slow (make crossings, commit 7ec6ca1) read a headroom of
0.053 UT at 50 C and 0.65 V. The device was xsense in the bias core, the start-up sense switch that
grounds the start-up node once the core runs: the leaker's current lifts its drain to 1.5 mV there. It is
a switch in triode by design, not a saturated device of the signal path, so the headroom judge now leaves
it out by name with that reason (test_a_switch_by_design_is_left_out). The same crossing then reads at
least 4.553 UT, at 0 C and 0.65 V (`signoff sim` of the crossings band-pass bench at fast_passives_slow,
schematic, this fix's commit).

The held point missed in the floor run
--------------------------------------

`make floor` on commit 5821dd4 stopped at its first point: at reltol 1e-5 Newton missed the held point
that gives the bias levels, gmin stepping left the mirrors off (vdc 0.02 V, I0 0 pA) with the core
running, and the settling that followed had no operating point (a singular matrix at the squarer's xsqb1).
The held point gives start levels only, so a tighter run now takes it at the sign-off's reltol of 1e-4,
and a bias point whose I0 is under 50 pA is refused. The floor run then went through (doc/floor.rst).

A tighter reltol missed a tone's first point
--------------------------------------------

The clean-clone CI run of commit 65eccbb (started 23:11 UTC on 2026-12-24) ended in SIGNOFF FAIL for
signoff/gamma_channel.toml: rejection_10hz had no value at fast_hot. After the 50 Hz pair, the selectivity
bench runs its 10 Hz pair at reltol 1e-5, and there (50 C, 0.8 V, code 26) Newton missed the first point of
the silent record; dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and
ngspice's transient op started the record at iout 316.3 pA against the operating point's 73.6 pA, which
the bench's check on a record's first point refused. The same run with the same deck failed the same way
in `signoff sim signoff/gamma_channel.toml selectivity --corner fast_hot` on a copy of that commit.

Work-tree runs of the fast_hot deck, each from the operating point at 50 C, 0.8 V and code 26, showed that
the operating point itself, taken again at 1e-5 from node sets on it, is reached by Newton, and so is the
first point of a record at 1e-4. The first point at 1e-5 still missed with itl1 raised to 5000, with the
node sets and start levels from the 1e-5 operating point, and with the trim pins' start levels left out of
the deck. What the first point has and the operating point has not is the start levels that hold the inner
node of each state capacitor, behind the kit's 55 mOhm series resistor, at its operating level; a run
without them could not be made, since the settling transients need them. A uic record, which skips that
point, starts the devices' inner nodes at 0 V and is no tone from the operating point. ngspice's resume
after a breakpoint did not take an option changed in between, so the first point cannot run at 1e-4 and
the rest at 1e-5.

Fix: where a record of the 10 Hz pair misses its first point at 1e-5, both records run again at the run's
own reltol (1e-4; the floor run has no looser one and fails), and the bench prints reltol_10hz, the reltol
that the pair ran at (test_selectivity_pair). Reltol alone moves the 10 Hz output little: at tt and code 66
the pair read 162.748 fA at 1e-4 and 162.723 fA at 1e-5 (work-tree run in one session, extracted band-pass,
the rest schematic). At fast_hot the pair ran at 1e-4 and gave an output of 142.6 fA and a rejection of
40.01 dB against the 30 dB limit (`signoff sim` of the selectivity bench at fast_hot on the work tree of
this change).

The band-pass noise came through the vdc line
---------------------------------------------

The noise bench ranked the bias core's devices first, 42 to 59% of the band-pass output noise (the CI run
of commit 4acbdcf, which doc/noise.rst recorded then), which looked like the core's flicker noise riding on every copy of I0. Three scratch
runs of the band-pass bench's own method at tt, code 26 of the six-bit trim, showed otherwise:

- core devices of four times the area: 1.10 to 0.99 pA rms
- 1 nF on vx: 0.76 pA
- a capacitor on vdc: 0.667 pA with 1 nF, 0.668 with 300 pF, 0.681 with 100 pF, 0.792 with 30 pF and
  0.985 with 10 pF

So most of the core's noise reaches ibp through the vdc reference of the compressor, the damping cell and
the expanders, by way of vx and the vdc replica, and not through the copies of I0. The vbpc line cannot be
filtered, because xcopy's thin-oxide gate leaks 2.3 to 17 pA and any useful series resistor would move I0
by several percent, and vbn cannot take a series element without a change of ports.

bias_mirrors now makes vdc from two 0.5/65 um lv pmos diodes at I0/10 each, fed from the I0_lp line, with
a 20 pF cap_cmim to ground, a pole near 15 Hz (1/gm of about 540 MOhm). The 65 um length cancels the
narrow-width gain, so vdc keeps its I0 level. The core's nmos mirror and Vx leg went from 10/5 to 40/20 um
(W/L 2 kept) for flicker noise and supply rejection, and xrx to 173 strips so that vx stays at 5 UT with
the smaller replica current. In the work-tree runs of that change (bandpass bench, extracted band-pass)
the noise read 0.690, 0.652 and 0.807 pA at tt, slow_cold and fast_hot and 0.806 pA at slow_cold, 50 C and
0.65 V, against 1.100, 1.161, 1.098 and 1.406 pA before, and the bias blocks carried 18.7% of it at tt.

The filter has two costs. The gates on vdc leak 1 to 4 pA into a 540 MOhm node, which lifts vdc 3 to 6 mV
above the bias blocks alone, and vdc settles slowly after power-up: within 1 mV in 60 ms at slow_cold for
the bias blocks alone, and in about 0.2 s in the whole channel, where it swings high on its capacitor while
the I0_lp sinks are still off and then slews down at I0/5. The benches therefore take the bias levels from
a held DC point and not from the power-up transient's end.

Q rose with the mirror lag
--------------------------

Q read 2.106 on the schematic and 2.135 drawn. At DC, Q is sqrt(C1/C2) sqrt(I_fb I_fw)/I_n0, which predicts
each mismatch sample's Q within 0.2 to 0.4%, and only xfw's mirror enters it. At 50 Hz the fit of ibp
against the input current adds the rest (scratch runs on the schematic, tt, code 26 of the six-bit trim):

.. list-table:: Sources of the excess Q
   :header-rows: 1

   * - Cause
     - Effect on Q
   * - input pole of the LOG compressor (a fit to ibp against vin reads 2.069)
     - +1.8%
   * - lag of the E- mirrors, all of it from xfw's (ideal mirrors read 2.066)
     - +1.9%
   * - EXP stage (a fit to v1 against vin reads 2.059)
     - +0.5%
   * - the rest of the core at 50 Hz (the same core with ten times the capacitors reads 1.968)
     - about +2.6%
   * - drain-voltage gain of the 20/2 um mirror (xn3 over xn2, 1.0044)
     - +0.2%

A larger xfw mirror raises Q by about 0.03 for each 100 fF on its gate node (30/3 um gave 2.144, 40/4 um
2.200), and larger mirrors in xin and xdmp bend the response away from a biquad until the trim's fit
refuses it (a residual of 4.98% against the 5% limit with 40/4 um in all three). So only xfw's mirror is
40/4 um (160 um2 a device, 2.2% sigma of gain), the damping source xn0 is 28.9/14 um, and Q is centred by
the tail of xfb, now 0.90 I0. A larger damping current (1.09 I0) centred Q too but raised the THD above
1% (1.058% at tt). The pmos turnaround of bias_mirrors that feeds xn0 was one unit and gave about 2.4% of
Q's sigma, so it is four now.

In the work-tree runs at tt (extracted band-pass) Q reads 1.9985 in the channel and 2.008 to 2.035 on the
drawn band-pass alone over the three corners, with THD 0.16%. Over the ten tt samples of the channel bench
Q spans 1.854 to 2.066 (sigma 3.5%); over mismatch the measured ln Q moves 1.13 times the DC ratio's, so
the lag that is compensated also widens the spread a little.

f0 drifts mainly with temperature
---------------------------------

f0_fixed_code read 46.03 to 53.89 Hz (limits 45 and 55 Hz) in the CI run of commit 47a381f. Split at the
trimmed code with the bandpass bench at 27 C over 0.65 to 0.8 V and at 0.7 V over 0 to 50 C (extracted
band-pass, work-tree runs before and after the bias change above):

.. list-table:: Drift of f0 at the trimmed code
   :header-rows: 1

   * - Corner
     - Supply part, 0.65 to 0.8 V, before
     - after
     - Temperature part, 0 to 50 C, before
     - after
   * - tt
     - +1.54%
     - +1.15%
     - +13.80%
     - +13.52%
   * - slow_cold
     - +1.58%
     - +1.20%
     - +13.84%
     - +13.52%
   * - fast_hot
     - +1.65%
     - +1.23%
     - +13.74%
     - +13.50%

The temperature part is rhigh's TC1 and cannot be cut in the core, since f0 goes as ln(K)/R. The 40/20 um
core mirror cut the core's own supply term from 0.63% to 0.25% of I0 over the supply range at tt. Ideal
cascodes on xna and xpb in a scratch run took it only to 0.12%, so none were added. What is left comes from
xcopy in bias_trim, whose drain follows vdd (about 0.25% of I0), and from the band-pass E cells' I0 sinks,
whose drains track vdd (about 0.65%).
