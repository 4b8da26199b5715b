# Review table

Findings of the plan's design review (DR1 to DR11) and of its second reading (R2-1, R2-2), with the
test or run that covers each. "Later" names the part that will bring the test.

| finding | failing case | test or run | result |
|---|---|---|---|
| DR1 reference drop | the ladder's 50 uA through 25 ohm a pin lowers vref at the pins by 2.5 mV, 2.2 %FS at D = +7 if the ideal residue takes 0.4 V | residue bench takes vin and vref at the pins (`mbark/residue.py`, tested in `tests/test_residue.py`) and prints `vref_pins_v` beside `error_pct_fs` | covered: vref at the pins reads 0.3975 V at tt (`signoff run signoff/mbark_stage.toml`, tt) |
| DR2 trim range and step | a 5-bit trim cannot hold range and step at every corner | 6-bit trim as planned; the trim bench prints the step; the one-comparator sweep at ss_cold and ff_cold is later (with the corners) | 6 bits; trim step 3.1 mV at tt, 1.7 mV at ss_cold, 3.6 mV at ff_cold (trim bench, two samples each); the spread of 2.3 exceeds the plan's 2, so the 7-bit case stands open with the corner sweep |
| DR3 kickback into the sample | cclk rising while the top-plate switch is on | clkgen bench `cclk_gap_ns` at every corner, row `sampling_before_compare` (min 0.2 ns) | covered: 0.42 ns at tt, 0.64 ss_hot, 0.57 ss_cold, 0.28 ff_cold (`signoff sim ... clkgen`, each corner) |
| DR4 phi2 before the selects | the previous code's DAC pattern applied first; a staircase of adjacent codes hides it | residue bench `select_margin_ns` (phi2 rise minus the last change of the select word, row `select_margin`, min 0.3 ns) on a staircase that alternates ends, every corner; clkgen bench `phi2_gap_ns` (row `phi2_after_phi1`, min 1 ns) | the first whole-stage run showed -0.25 ns at tt; phi2's delay chain was lengthened and the margin is read from the select word (doc/failures.md): 2.15 ns at tt, 3.04 ss_hot, 1.49 ff_cold (`signoff run signoff/mbark_stage.toml`); the ss_cold staircase does not finish yet (signoff/pending) |
| DR5 a0_db from the loop gain | the loop gain reads A0 beta, about 20 dB low | loop bench prints the OTA's own `a0_db`, the loop's `loop_a0_db` and their difference `feedback_db`, which row `feedback_factor` holds between 17 and 22 dB at every corner | covered: a0_db 86.9 and loop_a0_db 67.2 at tt; feedback_db 19.7 at tt, 19.6 ss_hot, 19.5 ss_cold, 19.9 ff_cold (`signoff sim ... loop`, each corner) |
| DR6 agree compares different codes | a kickback offset can decide a point differently in the model | later: the agree bench, with the model | later |
| DR7 TGs at mid-rail at ss_cold | thresholds near 0.45 V at 1.08 V, -40 C | later: the switch check at ss_cold; the residue bench already runs the alternating staircase at ss_cold | later |
| DR8 start-up judged against itself | a bias that never starts settles at once | startup bench judges against a separate operating point, both ramps, branch off; planted fault `tests/faults/startup_open.patch` fails the row | covered: settle_us 0 to 0.15 at the four corners; the fault reads 6 us or more at every corner (startup bench, each corner) |
| DR9 engine never meets the comparators | a trim sign slip or a miswired top hides behind the bench's own SAR | `tests/test_top_wiring.py` checks every comparator's taps (as its threshold), trim bits, cal_sel and decoder input in the top netlist; the logic bench with the measured sign and the recorded calibration run are later (with the engine) | covered for the top's wiring (`tests/test_top_wiring.py`, with miswired copies that the test must catch); the rest later |
| DR10 CM loop margin | CMFB through both stages with a sense ratio near 1 | loop bench `cm_pm_deg` at every corner, row `cmfb_pm` | covered: cm_pm_deg 78.6 at tt, 79.3 ss_hot, 77.0 ss_cold, 76.3 ff_cold (loop bench, each corner) |
| DR11 CI time | 25 to 120 s a conversion, 17 to 100 minutes a corner | decoder from adjacent thermometer bits; preset start with 3 warm-up conversions; the time of one tt conversion is in the README | one conversion takes about 60 s of CPU at tt, six times the plan's 10 s: 34.5 minutes for the 33-conversion staircase and 60 minutes for the whole sign-off run on 8 cores (`signoff run signoff/mbark_stage.toml`, README) |
| R2-1 output reset and wind-up | the Miller caps keep the last residue and integrate the OTA offset in phi1 | the OTA shorts its first-stage outputs in phi1 (`circuit/ota.sp`); `make offset-windup` runs an alternating staircase at ss_hot on a copy with a 4 mV offset in series with the OTA input (`tests/cases/ota_offset_4mv.patch`) and judges the error about its mean | held: constant offset -38.4 mV, 0.113 %FS about it, no bad conversion (`make offset-windup`, ss_hot) |
| R2-2 residue taken after the feedback opens | the next stage may sample after phi2 has opened the feedback | clkgen exports phi2e, falling before phi2 (`phi2e_lead_ns`, row `phi2e_lead`, min 0.2 ns, every corner); the benches' next-stage load opens on phi2e and the residue is read at phi2e's fall | covered: phi2e leads phi2 by 0.47 ns at tt, 0.70 ss_hot, 0.58 ss_cold, 0.32 ff_cold (clkgen bench, each corner) |
