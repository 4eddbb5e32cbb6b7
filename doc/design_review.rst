Design review
=============

The plan was reviewed before any design work by reviewers who took no part in it. Each row keeps the failing
case that was shown, its severity, the fix that the design carries and the test or run that covers it. The
status of R1 to D7 is the one at the landing of commit 47a381f, from its clean-clone CI run, with a line on
what changed since where a later case took the item over. Cases C1 and C2 came from a second reading of the
plan and the specification. Cases D1 to D7 come from the review of the first cut (Design review, Review of
the first cut), which measured each failing case on the first cut's circuits. Cases E1 to E10 come from the
review of the landed channel and F1 to F5 from the review of the margins landing (Design review, Review of
the landed channel; Review of the margins landing); their status is the one at this landing, from the
clean-clone CI run of commit 64a6e78, unless a row names another run. F6 comes from a run of the kit's
latch-up rules on the layout of commit 2bc61b1, read for each part of a diffusion.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - Corners move rhigh by 25% and cap_cmim by 10%, so untrimmed f0 spans 0.73 to 1.46 of typical. A
       5-bit trim of 30% leaves the slow corner 5.5% low.
     - blocks f0_trimmed
     - 6-bit trim, one extra pin (trim5). Since D4 the law is (28 + code)/60 of mid-code, 0.467 to 1.516
       of it in steps of 1.667% at every corner.
     - f0_trimmed at every corner, with the code printed by the bandpass bench: 50.19, 50.13 and 50.02 Hz
       at codes 66, 112 and 26 (tt, slow_cold, fast_hot, extracted band-pass); every mismatch sample trims
       at least 7 codes from an end (E2). Status: closed. Since commit 6435ffd the trim has seven bits and
       the law (54 + code)/118 (E2).
   * - R2
     - The squarer subtracts terms of several hundred pA, so a mismatch offset below -I0_lp cuts LOG_lp off.
     - blocks ratio_100_50
     - I_ped of four I0_lp units (111 pA) at the LOG_lp input, squarer pmos of 90 um2 and its subtracting
       mirror of 200 um2.
     - ratio_100_50 over 10 samples at each corner. The channel bench prints ref_offset_pa, the zero-input
       output less the reference copy, for each sample as the squarer offset estimate. Status: ratio_100_50
       met over all 33 runs (3.971 to 4.022); ref_offset open (C2, D3). Since this landing the pedestal
       is one I0_lp unit, and the own row lp_class_a holds the LOG_lp diode above 14 pA at zero input (F1).
   * - R3
     - Default tolerances converge log-domain nodes to 0.3 mV, which is 1% of a current, and step control
       never acts on the large capacitors.
     - blocks rejection_10hz
     - Tone benches run at reltol 1e-5, vntol 1e-7, abstol 1e-17 A, gmin 1e-15 S and a 20 us maximum step.
       A settled output of zero or less raises.
     - make floor (channel and selectivity at tt with reltol and the step cut tenfold), pytest
       test_measure zero and negative cases. The tone benches run at reltol 1e-4 and a 40 us step, and the
       10 Hz pair of the selectivity bench at 1e-5 (1e-4 where a record's first point is missed); the
       floor run is recorded in doc/floor.rst (D7). Status: open in part, the floor of the 10 Hz output
       (signoff/pending, floor_selectivity).
   * - R4
     - A Q of 2 peak is 0.007 dB down 1% away, so a grid-point estimate errs by half the spacing.
     - blocks f0_trimmed
     - f0 from a least-squares biquad fit over the whole complex sweep, checked against the phase zero.
       The returned code is checked by one more sweep and moved by at most one step.
     - pytest test_trim (f0 between grid points on both sides, factor of 2, inverted sign, codes out of
       range, garbled sweeps). Status: closed.
   * - R5
     - A failed analysis leaves the previous plot in place, a cut-short transient keeps a partial plot, and a
       failed measure keeps its old value.
     - false passes
     - Every analysis of a command bench goes through one check of error lines, a new plot, a scale that
       reaches its end and finite values. Decks stop on a short record or a dead core.
     - pytest test_session (stale plot, cut-short plot, error line, NaN). Status: closed.
   * - R6
     - A start-up figure taken against the final current of the same run passes a core stuck at zero.
     - false passes
     - start_ms is printed only for a final core current above 1 nA. The power, thd and command benches
       check the core current too.
     - startup deck at both ramps: 0.191 to 10.52 ms over the three corners. The planted fault
       tests/faults/startup_inject_on_nb.patch, which drains the injection device into nb, fails the
       startup row under signoff's faults check. Status: closed.
   * - R7
     - With I_sq equal to I0 the typical output sits at the 20 pA edge of energy_out_typ.
     - blocks energy_out_typ
     - I_sq is its own sink of 1.07 I0, from n = 1.22 of the lv pmos 2/20 in the gm/ID table.
     - energy_out_typ at tt: 15.63 pA; energy_out 14.28 to 15.63 pA over the corners. Status: closed.
   * - R8
     - Twenty devices of 1 um2 give 1.4 pA of flicker noise.
     - erodes noise
     - Every lv pmos that carries I0 in the band-pass path is 2/20 um (40 um2), the hv nmos sinks 5/5 um.
     - noise at every corner: 0.70, 0.65 and 0.82 pA at tt, slow_cold and fast_hot, 0.59 to 0.83 pA over
       the band-pass bench's runs at every condition, and 0.92 pA at the worst crossing (make crossings,
       commit 7ec6ca1). Status: closed.
   * - R9
     - About 120 tone transients at 20 us take about 160 CPU minutes.
     - erodes CI time
     - Tones are cut to a few tenths of a second at a 40 us step, each run loads its deck once, and the
       model bench runs one 0.5 s tone a corner (E8, F3). The bench times are recorded in
       doc/bench_times.rst.
     - CI log bench times. Status: closed; the whole CI run took 15.4 minutes on 8 cores, the spec check
       of the channel 95.6 CPU minutes, the channel bench being the biggest cost.
   * - R10
     - A 10 log10 reading of the rejection cannot reach 30 dB with a Q of 2.
     - minor
     - rejection_db is 20 log10 of the ratio of settled outputs.
     - pytest test_measure pins 0.0107 to 39.4 dB and shows a 10 log10 variant missing it; the datasheet
       states the definition. Status: closed.
   * - R11
     - No bench produced the zero-input output before trim.
     - minor
     - The power bench runs at mid-code and prints zero_out_pretrim_pa. The model bench prints f0 and the
       zero-input output at 27 C and 0.7 V before and after trim at every corner.
     - power and model benches; the datasheet quotes both (Trim). Status: closed.
   * - R12
     - The 5/10 lv nmos load sits below the 0.15 V that the port table claimed.
     - minor
     - The load is kept. The kit's lv nmos is near depletion, so the diode sits within a few tens of mV of
       ground, and the output expander keeps its drain headroom there.
     - every channel bench carries that load, and the datasheet's port table says so. Status: closed.
   * - C1
     - A fabricated channel cannot be trimmed, because no port carries the band-pass response.
     - blocks production trim
     - A second EXP copy of the band-pass current drives the test port ibp. The trim procedure reads only
       ibp, through the same 5/10 lv nmos load as iout.
     - bandpass, channel and selectivity benches trim from ibp. Status: closed.
   * - C2
     - The zero-input output follows I0 over temperature by more than the full signal, and the next stage
       has no reference to subtract.
     - blocks use of iout by a comparator
     - Port iref sources five I0_lp units, a matched copy of I0_lp + I_ped.
     - Own row ref_offset (zero-input iout less iref at most 4 pA) at every corner and over the ten samples
       of each: 0.01, 4.88 and 11.00 pA at the nominal tt, slow_cold and fast_hot points and 1.72 to
       23.32 pA over the 30 samples. Status: open, listed in signoff/pending (D3).
   * - D1
     - A plain `op` of the channel falls through to ngspice's transient op and lands in a collapsed state
       (vbpo 10 mV, ibp 7.1 nA, vdc 0.53 V, the bias core nearly off), so the noise and loop rows had no
       figure. A `uic` transient, a `.nodeset` on every circuit node from its last point and `op` converge
       at once at every corner.
     - blocks noise, loop_stability
     - Every channel bench takes its operating point that way in one ngspice session (gamma.bench,
       Channel.settle) and refuses a point reached through gmin or source stepping or the transient op, a
       core current not above 1 nA, a vdc more than 10 mV from the bias blocks' own, or an ibp outside 0.5
       to 2 times I0. AC sweeps, `.noise` and the tone transients start from that point. The design note
       that said Newton fails from a settled state is corrected (Design notes, The DC operating point falls
       into a collapsed state).
     - pytest test_operating (the collapsed state and each check on its own are refused, fallbacks are
       refused, node sets and same-sample checks). Status: closed; noise and loop_stability carry figures
       at every corner (README results table).
   * - D2
     - At slow_cold the hv nmos diodes under the lv pmos outputs leave the squarer's E+ outputs 2.6 UT and
       the E- inputs 2.2 to 3.5 UT of VSD; at fast_hot the Vx diode gives 0.7 UT, so every follower's
       feedback device runs in triode.
     - blocks energy_out, ratio_100_50, rejection_10hz, ref_offset
     - Vx from a second rhigh at 5 UT (PTAT), hv pmos feedback devices whose VSG lies between Vx + 4 UT and
       vdd - 4 UT, hv nmos diodes of W/L 2 to 10 under the lv pmos (Design notes, The flipped follower
       needs a thick-oxide feedback device).
     - the own row headroom (at least 4 UT) at every corner over 0 to 50 C and 0.65 to 0.8 V, judged in
       the band-pass bench since the headroom bench was dropped (F3). Status: closed; 4.56 UT at the least,
       at fast_hot, 50 C and 0.65 V (xlp.xref.xp2 and xlp.xfb.xp2), and 4.57 to 5.11 UT at the other
       conditions.
   * - D3
     - The I0_lp level is built from 0.5/5 um hv devices: over the ten tt samples zero-input iout spans 88
       to 253 pA and its difference from iref reaches 183 pA; the 100 pA output spans 8.5 to 17.0 pA.
     - blocks use of iout and iref
     - I0 legs of 10/10 um, I0_lp legs, pedestal and reference of 4/40 um and 7/35 um units, the squarer's
       copy and subtracting mirror of 392 and 784 um2, each sized from the kit's mismatch model with the
       reason beside the device.
     - the own row ref_offset over ten samples at every corner, and the spread of the 100 pA output over the
       samples (channel bench). Status: open. Zero-input iout now spans 36.0 to 82.2 pA over the 30
       samples and the 100 pA output 11.03 to 19.80 pA, but ref_offset reaches 17.74 pA at tt, 23.32 pA at
       slow_cold and 17.91 pA at fast_hot against its 4 pA; missed after three recorded attempts and
       listed in signoff/pending (Design notes, The reference output misses the zero-input output).
   * - D4
     - Mismatch moves f0 by about 4 codes a sigma, and the law of 0.549 to 1.461 is centred 11 codes from
       the fast end and 4 from the slow end: two slow_cold samples need codes 65 and 68.
     - blocks ratio_100_50 at slow_cold
     - A trim on a regenerated unit line of hv pmos units, (28 + code)/60 of mid-code, 0.47 to 1.52 of it
       in steps of 1.67 % at every corner; gamma.trim holds the same law (Design notes, The trim mirrors a
       regenerated unit line).
     - trimlaw bench and the own rows trim_step, trim_low_end and trim_high_end at every corner; the codes
       that the channel bench chose over all samples. Status: closed; since E2 the law is
       (54 + code)/118, with a largest step of 0.850 % of mid-code, ends 0.458 and 1.533 at every corner,
       and the 30 samples trim at codes 24 to 120, at least 7 codes from an end.
   * - D5
     - In fast_hot sample 9 the mean of ibp rises by 3.7 and 6.7 pA under the 50 and 100 pA tones, the
       band-pass output rectifies and the ratio reads 6.20; other samples read 2.88 to 2.97.
     - blocks ratio_100_50 at fast_hot
     - The triode feedback devices of D2 were the cause; with D2 repaired the channel bench prints the
       change of ibp's mean under each tone (ibp_shift_50pa_pa, ibp_shift_100pa_pa).
     - ratio_100_50 over the ten fast_hot samples and the printed shifts. Status: closed; at fast_hot
       the ratio reads 4.008 to 4.022 over the samples and the mean of ibp moves by -0.14 to -0.22 pA and
       -0.50 to -0.88 pA under the 50 and 100 pA tones; over all 33 runs the ratio is 3.971 to 4.022.
   * - D6
     - The step-overshoot estimate of the loop deck could not separate edge feedthrough from the loop, and
       its low-pass fixtures stopped at power-up.
     - blocks loop_stability
     - The loops bench cuts each follower's feedback gate at the channel's operating point and measures its
       return ratio by double injection (Design notes, Loop gain is measured by double injection). The LOG
       compressors carry a capacitor on the feedback gate that makes its pole dominant.
     - loops bench and the loop_stability row at every corner, band-pass, low-pass, LOG, EXP and squarer
       loops; pytest test_loops. Status: closed; 67.0, 67.5 and 66.4 deg at tt, slow_cold and fast_hot,
       set by the squarer cell xsq.xsqb1 each time; the LOG_lp follower xloglp, whose capacitor was cut to
       stop it rectifying the 100 Hz ripple, set it before (Design notes, The low-pass compressor
       rectified the squarer's ripple).
   * - D7
     - The tone benches run at reltol 1e-4 against the 1e-5 of the budgets, and the floor run was never
       made.
     - erodes every tone row
     - make floor runs the channel and selectivity benches at tt with reltol 1e-5 and the step cut tenfold.
     - the floor runs recorded in doc/floor.rst. Status: open in part. In the earlier floor runs the
       channel's figures moved by less than a tenth of their tolerance, so the channel keeps reltol 1e-4,
       but the rejection moved by 1.44 dB, more than a tenth of its margin; the selectivity bench runs its
       10 Hz pair at reltol 1e-5 since, or at 1e-4 where a record's first point is missed (Design notes, A
       tighter reltol missed a tone's first point). The 10 Hz output scatters with the step (0.151 to
       0.178 pA from 20 us down to 1 us) instead of converging, which is listed in signoff/pending
       (floor_selectivity). The floor run of commit 7ec6ca1 reads 39.38 dB at tt against 39.65 dB in the
       CI run of commit 64a6e78, a move of 0.28 dB, and every other figure moves by less than a tenth of
       its tolerance; over the corners that CI run reads 37.65 to 40.01 dB, above the 30 dB limit.
   * - E1
     - Q was judged at the nominal corners only. Its mismatch spread is about 3.8 % sigma, and it sat at
       2.106 on the schematic and 2.135 drawn, so about 1 to 2 % of fast parts exceeded 2.3.
     - erodes q
     - Q recentred on 2 with a 0.90 I0 tail in the band-pass feedback cell xfb behind the vdc filter, and the
       forward cell's mirror enlarged to 40/4 um (Design notes, Q rose with the mirror lag).
     - own row q_samples, the channel bench's Q at every corner over ten mismatch samples, within 1.7 to
       2.3. Status: closed; Q reads 1.838 to 2.081 over the 30 samples and 1.981 to 2.007 at the plain
       corners.
   * - E2
     - A fast_hot sample trimmed to code 2 of the six-bit law, where a step was 2.6 to 3.3 % of the current
       it set.
     - erodes f0_trimmed
     - A seventh bit (trim6) on 54 fixed units: the law is (54 + code)/118 of mid-code, every step at most
       1/54 of the current at its own code (Design notes, The trim mirrors a regenerated unit line).
     - own rows trim_code_margin (every trimmed code at least 4 from either end, every corner and sample)
       and trim_step_own (largest step at most 2 % of the current at its own code, trimlaw bench over all
       128 codes). Status: closed; the codes are 62 to 72 at tt, 107 to 120 at slow_cold and 24 to 30 at
       fast_hot, at least 7 codes from an end, and the
       largest step is 1.849 % of its own code's current.
   * - E3
     - When the band-pass was drawn, the wire estimates of the E cells went with it, so the low-pass,
       squarer and compressors ran without wire loads.
     - erodes every tone row
     - The wire estimates are back in every E cell; layout/bandpass.py writes a copy without them for the
       drawn band-pass's LVS only.
     - Netlist read of circuits/ (every cell of the signal path carries its cw_ lines) and the tone rows at
       every corner. Status: closed.
   * - E4
     - The bias core's gate line carried 42 to 59 % of the output noise: 1.10 to 1.16 pA at the corners,
       1.41 pA at the worst crossing, dynamic_range 38.8 to 39.2 dB.
     - misses the dynamic_range stretch row
     - vdc is made from two 0.5/65 um diodes at I0/10 on 20 pF, a pole near 15 Hz, since the core's noise
       reaches ibp through vdc (Design notes, The band-pass noise came through the vdc line).
     - noise row at every corner, the band-pass bench's noise at every condition, dynamic_range at every
       corner, `make crossings`. Status: closed; noise 0.65 to 0.82 pA at the three corners (noise row)
       and 0.59 to 0.83 pA over the band-pass bench's 18 runs at every condition, dynamic_range 41.8 to
       43.7 dB, and 0.92 pA at the worst crossing (make crossings, commit 7ec6ca1).
   * - E5
     - The model stopped with a time step too small for 50 Hz tones of 150 to 300 pA, so its amplitude
       record ended at 140 pA.
     - erodes the model's use for records
     - Not yet repaired: the model is to learn the band-pass's clipping with the bands.
     - signoff/pending, model_overload. Status: open.
   * - E6
     - Away from 27 C and 0.7 V a mismatch sample was loaded twice, to trim and to measure, and nothing
       showed that both loads drew the same mismatch.
     - erodes every sampled row
     - Each run loads its deck once and changes temperature, supply, code and pins inside the session; a
       fingerprint of the kit's mismatch draws is read after every reset and compared.
     - pytest test_session, the sampled rows; the open row mismatch_reload left signoff/pending at commit
       69b1951. Status: closed.
   * - E7
     - On a fresh Debian machine python3 is 3.13 and refuses pip installs outside a virtual environment.
     - blocks a new user
     - The Makefile builds build/venv from the system's python3 and requirements.txt and puts it first on
       PATH for every target and every bench command.
     - .ci/run on a clean clone under `env -i` with an empty HOME and a plain PATH, which runs the README's
       test command. Status: closed (the clean-clone CI run of commit 64a6e78).
   * - E8
     - The spec check took 164 CPU minutes.
     - blocks the extension
     - One deck load a run, shorter tones and steps, the headroom judged inside the band-pass bench (F3).
     - the CI log's bench times (doc/bench_times.rst). Status: see F3.
   * - E9
     - bias_mirrors joined two nodes with an ideal 1 ohm resistor.
     - minor
     - The trim current enters bias_mirrors at vbn; the resistor is gone.
     - Netlist read: no resistor in circuits/ but the core's rhigh. Status: closed.
   * - E10
     - ref_offset is out of reach: the pedestal differs from iref by up to 24.6 pA over the samples.
     - blocks the decision between two channels
     - The comparator's offset trim is to take the pedestal difference of a pair (X1), after the bands.
     - signoff/pending, ref_offset; the pair bench's residual offset when it is built. Status: open;
       iout less iref reads -23.32 to 17.91 pA over the 33 runs.
   * - F1
     - The 0.15/15 um exponential pairs of the I0_lp chain, which had cut its gate leakage, tripled its
       mismatch: the zero-input output spread with sigma 28 to 35 pA over ten samples at each corner, and
       the 100 pA output with sigma 17 to 25 % (9.9 to 23.0 pA).
     - blocks the decision; erodes energy_out over samples
     - Every exponential device of LOG_lp, the low-pass and EXP_out is 0.25/25 um, one geometry for both
       devices of each pair, and the pedestal is one I0_lp unit in place of four, with iref two units in
       place of five; the squarer's I0 sinks, X mirror and E+ pairs are larger (Design notes, The I0_lp
       chain takes one geometry).
     - own rows zero_out_sigma (sigma of the zero-input output at most 10 pA over ten samples at every
       corner), energy_out_samples (the 100 pA output within 10 to 25 pA at every corner and sample),
       lp_class_a (the LOG_lp diode at least 14 pA at zero input, every corner and sample) and leak_lp.
       Status: closed; sigma 5.56 to 6.48 pA, the 100 pA output 11.03 to 19.80 pA, the LOG_lp diode at least
       39.5 pA, and leak_lp 0.262 pA at fast_hot.
   * - F2
     - The trim test's case put the code exactly on a rounding tie (93.5), so the last bit of a float
       decided its known answer.
     - breaks CI on some machines
     - The case stays and asserts what the procedure promises at a tie (either neighbour, then at most one
       step); every other known answer sits at least a tenth of a code from a tie, and gamma.trim says how
       it rounds.
     - pytest test_trim. Status: closed.
   * - F3
     - The spec check took 122 CPU minutes against 100.
     - blocks the extension's CI time
     - The headroom bench is gone: the band-pass bench judges headroom at its own operating points; a
       deck's nodes are listed from a 2 ns transient before an operating point; a noise spectrum's device
       totals come from one pass. `make floor` on commit 7ec6ca1 moved no figure by more than a tenth of
       its tolerance (doc/floor.rst).
     - the CI log's bench times (doc/bench_times.rst). Status: closed; the spec check took 95.6 CPU
       minutes and the whole CI run 15.4 minutes on 8 cores (the clean-clone CI run of commit 64a6e78).
   * - F4
     - The records described the earlier channel: a 6-bit trim in the README, results of commit 47a381f,
       unfilled placeholders in the design notes, no rows E1 to E10 here, old bench times, no start-up over
       the samples, and dynamic_range called missed.
     - misleads a user
     - README, datasheet, design notes, this table, bench times and signoff/pending from this landing's
       runs, each figure naming its run.
     - reading those files. Status: closed; the longest start-up over the samples is 10.63 ms (slow_cold,
       10 ms ramp, sample 2, `make startup-samples` on commit 5821dd4, schematic bias blocks).
   * - F5
     - The 0.5/50 um replica that sets vdc_lp no longer had the geometry of the devices whose level it
       sets, and headroom read 4.04 UT at EXP_out's follower and 4.26 UT at the low-pass's E+ output.
     - erodes headroom
     - The replica xpvdclp is 0.25/25 um, the chain's own geometry; the second integrator's feedback
       devices are 4.5/21 um, which lifted their sinks from 4.47 to 5 UT at slow_cold, 0 C, 0.65 V.
     - headroom row at every corner and condition, from the band-pass bench's operating points. Status:
       closed; at least 4.56 UT, against a target of 4.5 UT.
   * - F6
     - The middle 8.1 um of xfw's 40/4 um mirror pair lay more than 20 um from a substrate tie (LU.b), at
       (216.07, 364.75) and (221.35, 366.238). The kit's main deck, which the sign-off's DRC runs, flags an
       N+ shape under LU.b only when no part of it lies within 20 um of a tie, so the sign-off passed.
     - breaks a rule of the kit (latch-up)
     - Each E- cell carries a second substrate tie on the left of its mirror pair at mid-height, joined to
       xn2's source strip (Design notes, The tall mirror pair lay out of reach of its substrate ties).
     - A KLayout run on the layout of commit e3019c7 that subtracts the ties grown by 20 um from each
       diffusion, for LU.b and LU.a, outside CI. Status: closed; nothing is left, and on the layout of
       commit 2bc61b1 the same run finds the two parts above. DRC, LVS and q_drawn pass in the clean-clone
       CI run of commit e3019c7.
