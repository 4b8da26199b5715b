Design review
=============

The table below holds every finding of the reviews of mbark-stage: the plan's review before
any circuit existed (DR1 to DR11), its second reading (R2-1, R2-2), the review of the first
cut (C1 to C5), the review of the steps after it (N1 to N5), the review of the built stage
(R3-1 to R3-6) and the review of the plan change that followed (P1 to P5). Each line gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it with
what that run gave. A finding whose part is not built yet says so and stands in
``signoff/pending``.

Severity is *blocking* where a binding row or the stage's function fails without the fix,
*major* where a row holds only by luck or cannot be judged, and *minor* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - DR1
     - The ladder's 50 uA through 25 ohm a pin lowers vref at the pins by 2.5 mV, 2.2 %FS at
       D = +7 if the ideal residue takes 0.4 V.
     - blocking
     - The residue bench takes vin and vref at the stage's pins.
     - ``mbark/residue.py`` with ``tests/test_residue.py``; the residue bench prints
       ``vref_pins_v`` beside ``error_pct_fs``. On the MDAC deck, which has no ladder, it reads
       0.4000 V; on the whole stage's sine, 0.3975 V at tt, and the sine's residue is judged with
       it. The residue rows hold (README, results).
   * - DR2
     - A 5-bit trim cannot hold range and step at every corner; the SAR leaves up to one step.
     - blocking
     - 7 bits with code 64 for none (the first cut measured a step spread of 2.3), a range of at
       least +-74 mV at ss_cold and ss_hot, a step of at most 3.2 mV at ff_cold, and a half
       unit in the bank so the SAR leaves +-step/2.
     - ``make trim-sweep`` (one comparator's offset against its code at ss_cold, ss_hot and
       ff_cold) with its plot ``doc/trim_sweep.png``: range 76.1 mV below code 64 at ss_cold,
       largest step within +-74 mV 3.15 mV at ff_cold (README, trim sweep). The trim rows
       themselves run at four corners (see C2).
   * - DR3
     - cclk rising while the top-plate switch is on lets the comparators' kickback into the
       sample.
     - major
     - cclk is derived from phi1e's fall.
     - Row ``sampling_before_compare`` (``clkgen.cclk_gap_ns`` >= 0.2 ns) at every corner:
       README, results.
   * - DR4
     - phi2 rising before the selects applies the previous code's DAC pattern, and a
       staircase of adjacent codes hides it.
     - blocking
     - phi2 rises 1 ns or more after phi1 falls and 0.3 ns or more after the selects; the
       staircase alternates ends.
     - Rows ``select_margin`` (``sine.select_margin_ns`` >= 0.3 ns, every corner, on the whole
       stage converting a sine whose samples nearly alternate in sign) and ``phi2_after_phi1``;
       the MDAC residue deck converts its forced points with the input's sign alternating:
       README, results.
   * - DR5
     - a0_db read from the loop gain is about 20 dB low.
     - major
     - The loop bench prints the OTA's own gain and the loop gain apart.
     - Row ``feedback_factor`` (``loop.feedback_db`` between 17 and 22 dB) at every corner:
       README, results.
   * - DR6
     - The agree bench can compare residues of different codes.
     - major
     - The model is given each point's decided code and vref at the pins.
     - The agree bench (``mbark/agree.py``, ``benches/agree.sp``, ``model/agree_tb.sv``) runs
       the whole stage at 10 mV beside each of the 14 transitions, both signs, in four parts at
       tt, and gives the model each point's vin and vref at the pins and the transistors'
       decided level (``convert_at``); the model's own flash code is printed apart as
       ``agree.code_mismatches``, and a point whose decided code is not clean stops the bench.
       ``tests/test_agree.py`` checks the comparison. Row ``agreement``: README, results.
   * - DR7
     - Transmission gates barely conduct at mid-rail at ss_cold, 1.08 V.
     - blocking
     - PMOS halves in their own well on the fixed side, widths for the plan's bounds; the
       OTA's CMFB gates to the output and to vcm were widened from minimum (75 kohm at 0.6 V,
       ss_cold) to 6 um.
     - Rows ``input_switch_ron`` (<= 2 kohm), ``dac_switch_ron``, ``feedback_switch_ron``,
       ``reset_switch_ron`` and ``cmfb_switch_ron`` (<= 5 kohm), switch bench at every corner:
       README, results (at ss_cold: input 1.81 kohm, feedback 2.23, reset 3.82, DAC 3.82, CMFB 4.22, from ``signoff sim signoff/mbark_stage.toml switch --corner ss_cold``).
   * - DR8
     - The start-up row passes when the bias never starts.
     - blocking
     - The row judges against a separate operating point, with both ramps and the start-up
       branch off.
     - Row ``startup`` and the planted fault ``tests/faults/startup_open.patch``, which the
       sign-off must catch: README, results; the fault is in the configuration's ``[[fault]]`` list.
   * - DR9
     - The calibration engine never meets the transistor comparators, so a trim sign slip or
       a miswired top hides.
     - blocking
     - ``tests/test_top_wiring.py`` checks the top's comparator taps, trim bits and cal
       selects; the engine's bench with the measured trim sign and the recorded calibration
       run come with the engine.
     - ``tests/test_top_wiring.py`` passes on the top and fails on miswired copies. The
       engine (``rtl/cal_engine.sv``) passes its Icarus bench (97 checks, bench ``logic``)
       against the model's comparators, whose trim sign (codes above 64 raise the trip point)
       is the transistors'; its planted fault, the SAR keeping a bit on q = 0, gives 41
       failures. The model bench measures the trim step and its sign on the transistor
       comparator at each of its corners (+1.83 mV a code at ss_hot, +1.30 at ss_cold) and runs
       the engine's search on every draw; the planted circuit fault
       ``tests/faults/trim_msb_wrong_side.patch`` (bit 6 on the other x node) makes it read
       -6.44 mV a code, and the dnl row falls to 0 %. The whole calibration ran once on transistors at tt
       (``make calibration-run``: the engine in Icarus through d_cosim with the fourteen
       transistor comparators, the ladder and the clock generator): cal_done after 115 clocks,
       0 differences between the engine's codes and the comparators' own decisions, every code
       within one step of the trim bench's (nominal models), no wrong flash conversion before or
       after. A second run with the kit's mismatch (sample 2) found codes from 46 to 80, again with
       0 differences and no wrong flash conversion; no trim bench run shares its mismatch draw, so
       those codes have no transistor reference. README, calibration.
   * - DR10
     - The common-mode loop's margin was not budgeted.
     - blocking
     - The CMFB injects through a third of the PMOS load, about 0.1 of gm1.
     - Row ``cmfb_pm`` (``loop.cm_pm_deg`` >= 45 deg) at every corner: README, results.
   * - DR11
     - CI time rests on the whole-stage transient.
     - major
     - Selects from adjacent thermometer bits, preset start, one warm-up a part.
     - See C3 and N1.
   * - R2-1
     - The Miller capacitors keep the last residue and integrate the OTA's offset in phi1.
     - major
     - The OTA shorts its first-stage outputs in phi1.
     - ``make offset-windup`` (ss_hot, with ``tests/cases/ota_offset_4mv.patch`` on a copy):
       a constant -38.4 mV with 0.113 %FS about it and no bad conversion (first cut, whole stage);
       on the MDAC deck, -40.1 mV with 0.062 %FS about it.
   * - R2-2
     - The next stage may sample after phi2 has opened the feedback.
     - major
     - clkgen exports phi2e, which falls before phi2; the residue is read where phi2e starts
       to fall.
     - Row ``phi2e_lead`` (>= 0.2 ns) at every corner: README, results.
   * - C1
     - The residue staircase stops at ss_cold with "timestep too small" at the net supply.
     - blocking
     - The stage decks run at the configuration's reltol of 1e-4 (at 1e-3 the runs stopped at
       clock edges and the residue moved by up to 0.31 mV), and the stage has 9.6 pF of supply
       decoupling. The operating point holds the comparators' SR latches in one state (``.ic``),
       each bistable while ap and an are precharged, and starts the ladder taps and clocks from
       their levels (``.nodeset``); with these the transient's operating point converged in every
       part at every corner. Which sets converged changed with small changes at ss_cold, so the
       CI's runs are the check. The eleven attempts are in ``doc/failures.md``.
     - Rows ``residue_error`` (MDAC deck, every part), ``function`` and ``select_margin`` (the
       whole stage's sine, part 1) at ss_cold: README, results.
   * - C2
     - The 6-bit trim spans +-48 mV at ss_cold against untrimmed offsets of 64 mV: 14.4 mV in 2
       of 32 runs.
     - blocking
     - The 7-bit trim of DR2.
     - Rows ``comp_offset_trimmed`` and ``comp_offset_untrimmed``, 8 samples at each of the
       four corners: 4.06 mV at worst after trim (ff_cold), 61.5 mV before (clean-clone CI run
       at commit 9879b3f; README, results).
   * - C3
     - CI takes 205 CPU-minutes with ss_cold unfinished; a conversion costs 43 s of CPU at tt
       and 72 s at ss_cold.
     - blocking
     - The whole-stage records run in parts side by side, each with one warm-up conversion
       from a preset state; the comparator went from 85 to 66 transistors; KLU (about 30 %
       less). That left 53 to 93 s of CPU a whole-stage conversion at reltol 1e-4, which C1
       needs, and 297 to 320 CPU-minutes with the agree bench. The residue and agreement rows
       then moved to the MDAC alone with the decision forced (R3-2, seventh attempt in
       ``doc/failures.md``).
     - Each whole-stage and MDAC run prints ``cpu_s_per_conversion``. The clean-clone CI run at
       commit 6455484 took 19 minutes 51 seconds and 116.7 CPU-minutes on 8 cores, within 30
       minutes and 150 CPU-minutes: README, simulation time, with the CPU by bench.
   * - C4
     - ``loop.a0_db`` was printed through abs(), so a gain below 0 dB would pass the 76 dB row.
     - major
     - The loop bench prints the signed gain, 20 log10 of the magnitude.
     - ``tests/test_loop_sign.py`` runs the loop bench on a copy with the OTA's outputs shorted through 0.1 ohm (``tests/cases/loop_shorted_outputs.patch``) and requires a gain below 0 dB: it reads -29.75 dB at tt.
   * - C5
     - The SC CMFB has no DC state: at time zero the outputs sat at 0.735 V and the output
       common mode needed about seven conversions to settle.
     - major
     - The stage decks pull ctrl to vbn + vocm - vcm, the stored charge of a settled CMFB,
       over the first 10 ns (``bpreset`` in ``benches/stage_harness.sp``).
     - The preset acts in the first 10 ns of the first phi1, because the operating point with
       the CMFB loop closed had no solution at ss_cold. At tt, the residue errors of parts 1 to 4
       (clean-clone CI run at commit 9879b3f) against the same inputs in one whole 31-conversion
       record differ by at most 0.107 mV in a part's first judged conversion (part 4; 0.076,
       0.064 and 0.012 mV in parts 2, 3 and 1) and by at most 0.029 mV after it (README,
       start-up). The review's other way out, a first judged conversion within 0.1 mV of a long
       warm-up, is missed by 7 uV in part 4; the preset is the fix taken. When you may use
       the residue after power-up: README, start-up.
   * - N1
     - At 43 to 72 s a conversion the CPU budget cannot close.
     - blocking
     - The plan's CPU table: 25 s a conversion at the slowest corner, one warm-up a part,
       trim runs of a minute.
     - See C3: the CI budget is met. The whole stage still takes 44 to 46 s a conversion
       against the plan's 25 s, so only the sine runs it; the MDAC takes 10 to 12 s (README,
       simulation time).
   * - N2
     - The plan's first trim bounds allow a trim that misses 6 mV.
     - blocking
     - Range of +-74 mV at ss_cold and ss_hot, step of 3.2 mV at ff_cold, half unit.
     - See DR2 and C2; the mode difference is printed as ``trim.mode_difference_mv``: README, results.
   * - N3
     - The model without the stage's static errors cannot meet the agreement row.
     - blocking
     - The model carries an offset and a gain error for each sign of D.
     - ``model/mbark_stage_model.sv`` carries them, and ``tests/test_model.py`` checks that
       they are applied exactly. The agree bench measures them at tt in each part's own run of
       the MDAC deck, from four static points at +-0.19 and +-0.21 V (D = +-4, 15 mV and more from
       any transition) converted ahead of the compared points, fitted against the model's own
       residue there, and prints the agreement with and without them
       (``agree.residue_diff_pct_fs`` and ``agree.residue_diff_nostatic_pct_fs``): 0.015 to
       0.020 %FS with the terms and 0.021 to 0.031 without, so at tt the bare model also meets
       the row; README, agreement. The model bench runs them at zero (README, model).
   * - N4
     - The flow's bound from the comparators to the selects is already missed.
     - major
     - Bound at 1.5 ns; the decks simulate the decoder netlist that the flow times.
     - ``flow/run.sh`` (bench ``flow``) routes the logic with ``set_max_delay 1.5`` from q to
       the selects. The decoder enters the flow as the cells that the decks simulate
       (``build/mcs_decoder_syn.v`` and ``build/mcs_decoder.sp``, both written by ``make logic``),
       fixed by dont_touch, and after the route ``python3 -m mbark.logic_netlist check`` fails the
       flow unless the routed decoder has the same cells and connections (``tests/test_logic_netlist.py``
       plants a resized cell, swapped pins, extra and missing cells). The slowest select path,
       q[8] to selcm[7], takes 1.25 ns at the slow corner (setup slack 0.247 ns). On that netlist
       the residue deck at ss_cold gave a select margin of 1.09 to 1.24 ns over its four parts
       (``signoff sim signoff/mbark_stage.toml residue --corner ss_cold --at part=N`` in a copy
       without the drawn layouts, so with the OTA and array from their schematics); the
       clean-clone run's figures, extracted, are in the README.
   * - N5
     - A layout fault can be caught by a missing node rather than by its figure.
     - major
     - Every net that a bench touches is labelled on metal in the OTA's top cell; the fault
       is accepted only where its run prints a figure outside the limit.
     - The OTA labels ctrl, pcm, o1p and o1n on metal in its top cell; its planted fault (second-stage inputs crossed) is caught by the gain row, which reads -73.8 dB at ss_hot (``signoff run signoff/ota.toml``).
   * - R3-1
     - Nothing stores the OTA's offset in phi1: about 0.93 mV sigma at its input reaches the
       residue as Vos/beta, about 9 mV sigma against the residue row's 2.4 mV.
     - blocking
     - The offset is to be stored in phi1 as the source's MDAC does (a later step). Until then
       it is characterised and budgeted: the row ``ota_offset`` (abs at most 2.5 mV, 24 mV at the
       residue, 8 fixed-seed samples at every corner), the model's draws, and the raw residue over
       mismatch kept open in ``signoff/pending`` (residue_mismatch).
     - Open. ``ota_offset`` (``benches/ota_offset.sp``): worst 2.06 mV (ff_cold), sigma 0.92 to
       0.97 mV over the corners; ``make residue-mismatch`` (MDAC deck, part 1, 2 samples): 1.70 and
       1.28 %FS at tt, 1.66 and 1.05 %FS at ss_cold, 0.055 to 0.090 %FS with the mean offset
       taken out; the model draws the offset from the sigma that its own block runs measure
       (README, model).
   * - R3-2
     - The residue rows paid for the flash: 58 s of CPU a conversion for the whole stage against
       13 s for the MDAC alone, and CI took 297 to 320 CPU-minutes.
     - blocking
     - The residue and agreement rows judge the MDAC alone with the decision forced (both codes
       on each threshold, the selects from the decoder's own cells); the whole stage converts a
       sine at every corner, and each of its residues is judged against the array's own sample.
     - ``benches/residue.sp`` on ``benches/mdac_harness.sp`` (10 to 12 s a conversion),
       ``mbark/agree.py`` on the same deck, ``benches/sine.sp`` with ``array_residue_error``
       (0.3 %FS, every corner). The whole CI's time and CPU are in the README (simulation time).
   * - R3-3
     - The trim's step follows the input pair's gm/Id, so a trim found cold drifts by about
       20 mV when hot.
     - major
     - A later step (a trim that holds over temperature, or a recalibration interval).
     - Open; not built in this step.
   * - R3-4
     - The flash decides on another input than the array samples; the sine ran at tt only.
     - major
     - The sine runs at every corner and prints the tracking error directly: each comparator's
       held gates against the array's sample. The flash's sampling instant is a later step.
     - Open. Rows ``tracking_error``, ``tracking_lag``, ``tracking_at_steepest`` and
       ``decision_error`` (printed, no limit): at ss_cold the comparators hold an input 3.0 ns
       older than the array's sample, 31 mV at the steepest slope and a 30 mV decision error,
       over the 25 mV redundancy; 4 to 8 mV at the other corners (README, results).
   * - R3-5
     - The input switches' time constant moves with the signal: -52.7 dBc of third harmonic at
       ss_cold, which the model's linear errors left out.
     - blocking
     - A sampling bench measures the sampled charge's harmonics at every corner, and the model
       takes a time constant that depends on the input from it. The switches are a later step.
     - Open. ``benches/sampling.sp``: HD3 -85.7, -64.8, -53.9 and -103.8 dBc at tt, ss_hot,
       ss_cold and ff_cold; with the term the model's SNDR is 58.01 dB at ss_hot and 52.53 dB at
       ss_cold, which fails the sndr row (``signoff/pending``); 59.19 and 59.61 dB without it.
   * - R3-6
     - The staircase never asked for more than 0.32 V of residue.
     - major
     - Forced points at the redundancy's edges: +-0.4 V at L = 14 and 0, +-50 mV at L = 7.
     - Row ``residue_overrange`` (0.3 %FS, every corner and part); the output common mode and
       the second stage's headroom at the largest residue are printed (``residue_output_cm``,
       ``residue_headroom``): README, results.
   * - P1
     - Taking the offset out of the residue over mismatch would redefine a failing row.
     - blocking
     - The raw figure stays open until the offset is stored; the offset-free figure is printed
       beside it only.
     - ``make residue-mismatch`` prints both; ``signoff/pending`` holds the raw one.
   * - P2
     - The CPU table had no margin and missed runs.
     - major
     - A line for every bench, the agreement's static points in each part's own short run.
     - README, simulation time: the measured CPU by bench.
   * - P3
     - Eight fixed samples of a sine see little of the flash's lag, and never codes 7 and 8.
     - major
     - The tracking error is read from the held gates directly; part 1 starts 2.5 degrees after
       a zero crossing at 167/360 of the clock, so it converts codes 7, 8, 0 and 14.
     - ``tests/test_sine.py`` computes part 1's codes from the deck's own numbers; the tracking
       rows at every corner.
   * - P4
     - Nothing would judge the flash's effect on the sample once the residue runs on the MDAC.
     - major
     - The sine judges each residue against the array's own sample at every corner.
     - Row ``array_residue_error``: README, results.
   * - P5
     - One package held three designs.
     - minor
     - One step a design: this step builds the check; input switches, the offset's storage and
       the flash's timing with the trim's drift follow.
     - ``signoff/pending`` and the open rows above.
