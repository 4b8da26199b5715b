# mbark-stage

mbark-stage is the first stage of a 10-bit, 10 MS/s pipelined ADC on the IHP SG13G2 open PDK. It
is a 3.5-bit merged-capacitor-switching (MCS) MDAC with a gain of 8 and one commutated feedback
capacitor a side, followed by a 14-comparator StrongARM flash whose offsets are trimmed at power-up.
The stage takes a 0.8 Vpp differential input around 0.6 V, decides a code L = 0..14, and amplifies
the residue 8 vin - D vref (D = L - 7, vref = 0.4 V) for the next stage. It runs from one supply of
1.08 to 1.32 V over -40 to 85 C.

The circuit is hand-written SPICE on sg13_lv transistors, cap_cmim and rppd. The OTA with its CMFB
and the capacitor array are drawn in Magic and simulated extracted. The select decoder is
SystemVerilog, synthesised to the kit's standard cells, and simulated as their transistors.

The technique follows Yoo, Jeon and Lee, "A Merged-Capacitor Switching Technique for
Sampling-Rate and Resolution Improvement of CMOS ADCs" (Journal of the Institute of Electronics
Engineers of Korea, 2000, in Korean), section IV and its Table 2.

## Block diagram

```
 vinp,vinn --+--> [switches: input TGs, DAC TGs, feedback TGs] <--> [caparray 2 x 8 Cu] --> [ota + SC CMFB] --> voutp,voutn
             |              ^ fb/selp/seln/selcm, gated by phi2                                ^ bias, vcmi
             +--> [comparator x14, 7-bit trim, cal mux] --q1..q14--> [mcs_decoder] --> code[3:0]
                      ^ taps t3..t29
              [ladder: 32 rppd segments, vrefp..vrefn]
 clk --> [clkgen] --> phi1, phi1e, phi2, phi2e (+ complements), cclk               [bias + start-up] --> ota
```

| block | file | what it is |
|---|---|---|
| ota | `circuit/ota.sp`, `layout/ota.tcl` | two-stage Miller OTA, PMOS-input folded-cascode first stage, switched-capacitor CMFB, first-stage outputs shorted in phi1; drawn |
| caparray | `circuit/caparray.sp`, `layout/caparray.tcl` | 2 x 8 unit MIM capacitors (9 x 9 um, 123 fF), common-centroid 4 x 4 core in a ring of 20 dummies; drawn |
| switches | `circuit/switches.sp` | top-plate switches on phi1e, input TGs on phi1, per-capacitor DAC and feedback TGs gated by phi2 and the selects, output reset |
| ladder | `circuit/ladder.sp` | 32 rppd segments between vrefp and vrefn, odd taps t3..t29 |
| comparator | `circuit/comparator.sp` | StrongARM with signal and reference pairs, 7-bit capacitive trim (code 64 for none), cal mux, SR latch |
| bias | `circuit/bias.sp` | constant-gm bias with start-up, OTA bias voltages, vcmi |
| clkgen | `circuit/clkgen.sp` | non-overlapping phases, early phi1e and phi2e, comparator clock cclk |
| mcs_decoder | `rtl/mcs_decoder.sv` | selects from adjacent thermometer bits (the source's switching table), code register |
| mdac | `circuit/mdac.sp` | the MDAC: bias, clkgen, OTA, array and switches as the stage wires them, with 9.6 pF of supply decoupling |
| top | `circuit/mbark_stage.sp` | the stage: the MDAC, the ladder, the flash and the decoder; the decks include it with `circuit/mdac.sp` and the decoder netlist `build/mcs_decoder.sp` |

## Start-up and operation

After power-up the bias block starts itself (within 2 us at every corner, the `startup` row), and
the OTA's current and output common mode then settle over the first microseconds. After a fast
supply ramp at ss_cold the residue still fails its limit seven conversions later, so use the residue
only after the power-up calibration has raised cal_done. In operation the output common mode sits at
0.595 to 0.733 V, depending on the corner (`residue_output_cm`), not at vcm. The decks preset the
CMFB's stored charge at start-up instead (`bpreset` in `benches/stage_harness.sp` and
`benches/mdac_harness.sp`), so every record needs one warm-up conversion. How close that comes to a
long warm-up was measured on the first cut's whole-stage staircase: at tt, the residue errors of its
four parts in the clean-clone CI run at commit 9879b3f differed from those of the same inputs in one
whole 31-conversion record by at most 0.107 mV in a part's first judged conversion (part 4 at
+285 mV; 0.076 mV in part 2, 0.064 mV in part 3, 0.012 mV in part 1) and by at most 0.029 mV after
it.

Each period of the 10 MHz clock has two phases. While clk is high (phi1) the array samples the input
and the OTA's outputs are reset to vcm. At clk's fall the top-plate switches open first (phi1e, the
sampling instant), the comparators decide on cclk, the decoder sets the selects, and phi2 then
connects each capacitor to its reference or to the output for the rest of the period. The next stage
samples the residue on phi2e, which falls before phi2 opens the feedback. The code register takes the
code at clk's rise.

| pin | direction | what it is |
|---|---|---|
| vinp, vinn | in | differential input, 0.8 Vpp full scale around vcm, behind a 50 ohm source |
| vrefp, vrefn | in | references, 0.8 V and 0.4 V (vref = 0.4 V) |
| vcm | in | common mode, 0.6 V |
| clk | in | 10 MHz clock, high for sampling |
| rst_n | in | reset of the code register, active low |
| trimK_0 .. trimK_6 | in | trim code of comparator K (64 for none), from the calibration engine |
| calK | in | ties comparator K's inputs to its own taps for the trim search |
| code0 .. code3 | out | the stage code L = 0..14, registered at clk's rise |
| voutp, voutn | out | residue 8 vin - (L - 7) vref, into the next stage's 4 unit capacitors a side |
| phi2e, phi2eb | out | the next stage's sampling clock and its complement |
| vdd, vss | supply | 1.08 to 1.32 V |

### Calibration

The calibration engine (`rtl/cal_engine.sv`) trims the comparators one at a time after you raise
cal_start. A two-flop synchroniser and an edge flop find cal_start's rise; comparator k then gets
cal_sel[k] (its inputs tied to its own taps) for one settling clock and seven SAR clocks, MSB first:
the trim is set at clk's rise, the comparator decides at clk's fall, and the engine keeps the bit
when q is 1 and clears it when q is 0. After comparator 14 it raises cal_done. The whole search takes
115 clocks from cal_start's rise to cal_done, 11.5 us at 10 MHz. A new rise of cal_start starts again
from code 64 for every comparator; rst_n low aborts to the reset state (every trim 64, cal_sel and
cal_done low). If you hold cal_start high through reset, a calibration starts as soon as rst_n rises.

`rtl/stage_logic.sv` is the top of the logic, with these ports:

| port | direction | what it is |
|---|---|---|
| clk, rst_n | in | the stage clock, and reset (active low, asynchronous) |
| cal_start | in | a rise starts a calibration |
| q[14:1] | in | the comparators' outputs |
| fb[8:1], selp[8:1], seln[8:1], selcm[8:1] | out | each capacitor's select: feedback, +vref, -vref, common mode |
| code[3:0] | out | the stage code L, registered at clk's rise |
| trim[14:1][6:0] | out | each comparator's trim code, 64 after reset |
| cal_sel[14:1] | out | ties comparator k's inputs to its taps while it is trimmed |
| cal_done | out | high once every comparator is trimmed |

The engine is checked in Icarus (`signoff sim signoff/mbark_stage.toml logic`): 97 checks against
the model's fourteen comparators (`model/mbark_stage_model.sv`: trip point, trim sign and the cal-mode
half unit) with typed offsets of up to 80 mV and the model's default step of 2 mV. A second cal_start, a reset in the
middle of a calibration and conversions after it are among them. The reset test (`reset`) counts
the logic outputs still unknown after reset. The conversion decks keep the engine idle: every trim
at code 64 and every cal pin low, tied to the rails.

The whole calibration has also run once on transistors at tt (`make calibration-run`, not in CI,
about an hour on one core). The engine runs in Icarus inside ngspice (d_cosim, wrapper
`benches/calibration_cosim.sv`) and drives the fourteen transistor comparators, the ladder and the
transistor clock generator, wired as in the stage (`benches/calibration.sp`). The comparators first
convert four inputs in conversion mode with every trim at 64; then cal_start rises, and after
cal_done they convert seven more inputs with the trims found. A second deck
(`benches/calibration_stage.sp`) runs the whole stage with those trims. This run is on the nominal
models: a bench without rows gets no mismatch, so the trim bench was run the same way
(`--samples 0`) for the comparison.

| figure | result |
|---|---|
| engine's codes against the trim bench's (nominal, tt) | 66 for comparators 1 to 6, 65 for 7 to 14, against 65 for all: at most one step apart |
| engine's codes against the codes rebuilt from the comparators' own decisions | 0 mismatches |
| cal_start to cal_done | 11.496 us (115 clocks) |
| flash conversions before cal_start / after cal_done | 4 / 7, none wrong |
| residue error of the stage with the found trims, 4 conversions | 1.03 mV (0.129 %FS) at most, none bad |
| CPU | 3,049 s for 127 clocks of the calibration deck (24 s a clock); 64 s a conversion of the stage deck |

At 3 mV resolution the trim bench gives comparators 1 to 7 a nominal offset of -1.5 mV and 8 to 14
-4.5 mV, so a code one step higher for 1 to 6 lies within the search's resolution. The residue
conversions there read the input at the sampling edge (before the fix in `doc/failures.md`, "Input
still read inside the sampling edge").

A second run drew the kit's mismatch (`signoff sim signoff/mbark_stage.toml calibration --corner tt
--samples 2 -j 1`, sample 2; sample 1 was stopped unrun). The engine found codes from 46 to 80
(comparators 1 to 14: 67 72 80 64 66 59 69 59 68 49 58 61 74 46), again with 0 differences from the
comparators' own decisions, cal_done after 115 clocks, and no wrong flash conversion in 4 before and
7 after. The calibration deck took 4,041 s of CPU. No trim bench run shares this deck's mismatch
draw, so these codes have no transistor reference. The stage deck of the same run is a different
netlist and draws its own mismatch, so the codes it was given are not its comparators': it decided
-185 mV as code 2 (a bad conversion, residue 505 mV) and +85 mV as code 8, and its residues read
-1.6 to -3.8 mV from the ideal at the decided codes (0.48 %FS). The first cut's whole-stage residue
deck run with mismatch at tt, part 1, two samples, showed the same: every point 2.3 to 4.4 mV low,
0.40 and 0.54 %FS against the residue_error row's 0.3 %FS. That offset is the OTA's, which nothing
stores yet (Results, offset); it is open in `signoff/pending` (residue_mismatch).

In ngspice's d_cosim with Icarus, ports wider than 32 bits read as zeros (a 113-bit port hung
ngspice), so the wrapper gives each trim word its own port; without a `` `timescale `` Icarus counts
in seconds; the bridge passes changes only, so rst_n starts high and then falls; and XSPICE devices
make ngspice tighten trtol from 7 to 1, which `.option xtrtol=7` restores (in a 300 ns trial the
time points fell from 3,774 to 2,168).

## Results

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, modes and the
performance over the corners, with plots.

The figures below come from one clean-clone run of `.ci/run` (`make test`, which runs
`signoff run` on every configuration in `signoff/`) at commit 6455484, on 8 cores. It ended
`SIGNOFF PASS` for caparray and ota, and `SIGNOFF OPEN` for mbark_stage, whose one failed row, sndr
at ss_cold, stands in `signoff/pending`. "tt" is 1.2 V and 27 C. The other corners are ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). "worst" is the worst of the four
corners, of the parts of a split record, of the 8 fixed-seed mismatch samples for the trim and
offset rows, and of the two slow corners for the model rows. The OTA and the capacitor array are
simulated from their extracted layouts (capacitance only), and everything else from its schematic
with junction areas and estimated wire loads. The model takes its parameters from block runs of those
netlists at the same corner. Open items are listed with their reasons in `signoff/pending`.

The residue rows judge the MDAC alone (`benches/residue.sp` on `benches/mdac_harness.sp`: bias,
clock generator, OTA, array and switches as `circuit/mdac.sp` wires them, with the stage's pin
impedances, supply decoupling and next-stage load, and no flash, ladder or decoder). The flash's
decision is forced: each select line is driven by the decoder's own kit cell from a source that
carries the decoder's function of the forced code (`mbark/forced.py`, checked against the switching
table), 2 ns after the clock pin's fall. The whole stage, flash and decoder included, converts a
-1 dBFS sine near Nyquist at every corner, and each of its residues is judged against the array's own
sample.

| row | limit | at tt | worst (where) | netlist | status |
|---|---|---|---|---|---|
| residue_error (`residue.error_pct_fs`) | <= 0.3 %FS | 0.031 | 0.078 (ss_cold part 1) | MDAC, OTA and array extracted | met |
| ota_gain (`loop.a0_db`) | >= 76 dB | 86.9 | 82.8 (ss_hot) | OTA extracted | met |
| ota_pm (`loop.pm_deg`) | >= 60 deg | 69.6 | 67.3 (ff_cold) | OTA and array extracted | met |
| comp_offset_trimmed (`trim.offset_after_mv`) | <= 6 mV | 2.81 | 4.06 (ff_cold sample 2) | schematic | met |
| dnl (`model.dnl_yield_pct`) | >= 95 % | - | 100 (ss_hot and ss_cold) | model | met |
| sndr (`model.sndr_db`) | >= 56 dB | - | 52.53 (ss_cold); 58.01 at ss_hot | model, with its sampling term, noise from .noise | **missed at ss_cold, open** |
| power (`sine.power_mw`) | <= 3.6 mW | 0.961 | tt only (part 2) | whole stage, OTA and array extracted | met |
| agreement (`agree.residue_diff_pct_fs`) | <= 0.1 %FS | 0.020 | tt only (part 4) | model against the MDAC, OTA and array extracted | met |
| function_typical (`sine.bad_conversions`) | 0 | 0 | tt only | whole stage | met |
| function (`sine.bad_conversions`) | 0 | 0 | 0 | whole stage | met |
| cmfb_pm (`loop.cm_pm_deg`) | >= 45 deg | 73.4 | 71.8 (ff_cold) | OTA and array extracted | met |
| startup (`startup.settle_us`) | <= 2 us | 0 | 0.15 (ss_hot) | schematic | met |
| logic_bench (`logic.failures`) | 0 | 0 | no corners | RTL in Icarus, the model's comparators | met |
| logic_reset (`reset.unknown_outputs`) | 0 | 0 | no corners | RTL in Icarus | met |
| flow_setup (`flow.setup_slack_ns`) | >= 0 ns | - | 0.247 (slow corner, q[8] to selcm[7]) | routed logic | met |
| flow_hold (`flow.hold_slack_ns`) | >= 0 ns | - | 0.122 (fast corner) | routed logic | met |
| flow_violations (`flow.violations`) | 0 | - | 0 (both corners) | routed logic | met |
| comp_offset_untrimmed (`trim.offset_before_mv`) | printed | 34.5 | 61.5 (ss_hot sample 7) | schematic | printed |
| sndr_stretch (`model.sndr_db`) | >= 59 dB, stretch | - | 52.53 (ss_cold); 58.01 at ss_hot | model | missed |
| dnl_stretch (`model.dnl05_yield_pct`) | >= 95 %, stretch | - | 100 (ss_hot and ss_cold) | model | met |

The three planted faults of the stage's configuration fail their rows in the same run: the bias
start-up branch left open (startup), trim bit 6 on the wrong x node (dnl, through the model bench's
measured trim step), and the SAR keeping a bit on q = 0 (logic_bench).

The project's own rows, from the same run:

| row | limit | at tt | worst (where) | netlist | status |
|---|---|---|---|---|---|
| residue_overrange (`residue.overrange_error_pct_fs`, R3-6) | <= 0.3 %FS | 0.041 | 0.153 (ss_cold part 1, +0.4 V at L = 14) | MDAC, OTA and array extracted | met |
| array_residue_error (`sine.array_residue_error_pct_fs`, R3-2) | <= 0.3 %FS | 0.056 | 0.147 (ss_cold) | whole stage, OTA and array extracted | met |
| select_margin (`sine.select_margin_ns`, DR4) | >= 0.3 ns | 1.69 | 1.15 (ff_cold) | whole stage | met |
| ota_offset (`ota_offset.offset_mv`, R3-1) | <= 2.5 mV | 2.00 | 2.06 (ff_cold sample 6) | OTA extracted, 8 mismatch samples | met |
| sampling_before_compare (`clkgen.cclk_gap_ns`, DR3) | >= 0.2 ns | 0.41 | 0.28 (ff_cold) | schematic | met |
| input_switch_lag (`clkgen.phi1_lag_ns`) | 0.3 to 0.8 ns | 0.48 | 0.34 (ff_cold) | schematic | met |
| phi2_after_phi1 (`clkgen.phi2_gap_ns`, DR4) | >= 1 ns | 3.02 | 2.04 (ff_cold) | schematic | met |
| phi2e_lead (`clkgen.phi2e_lead_ns`) | >= 0.2 ns | 0.47 | 0.32 (ff_cold) | schematic | met |
| settling_window (`clkgen.settle_window_ns`) | >= 40 ns | 46.9 | 45.4 (ss_hot) | schematic | met |
| feedback_factor (`loop.feedback_db`, DR5) | 17 to 22 dB | 20.1 | 20.3 (ff_cold) | OTA and array extracted | met |
| input_switch_ron (`switch.input_kohm`, DR7) | <= 2 kohm | 0.29 | 1.81 (ss_cold) | schematic | met |
| dac_switch_ron (`switch.dac_kohm`) | <= 5 kohm | 1.22 | 3.82 (ss_cold) | schematic | met |
| feedback_switch_ron (`switch.feedback_kohm`) | <= 5 kohm | 0.37 | 2.23 (ss_cold) | schematic | met |
| reset_switch_ron (`switch.reset_kohm`) | <= 5 kohm | 0.55 | 3.82 (ss_cold) | schematic | met |
| cmfb_switch_ron (`switch.cmfb_kohm`) | <= 5 kohm | 0.79 | 4.22 (ss_cold) | OTA extracted | met |

Printed without a limit (stretch rows with no bound), from the same run:

| row | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|
| sampling_hd2 (`sampling.hd2_dbc`) | -123.9 | -116.6 | -118.0 | -137.0 | sampling network |
| sampling_hd3 (`sampling.hd3_dbc`) | -85.7 | -64.8 | -53.9 | -103.8 | sampling network |
| sampling_thd (`sampling.thd_dbc`) | -85.5 | -64.5 | -53.4 | -103.0 | sampling network |
| tracking_error (`sine.tracking_error_mv`) | 8.56 | 7.33 | 30.95 | 7.83 | whole stage |
| tracking_lag (`sine.tracking_lag_ps`) | +365 | +361 | -3028 | +354 | whole stage |
| tracking_at_steepest (`sine.tracking_at_steepest_mv`) | +3.79 | +3.75 | -31.46 | +3.68 | whole stage |
| decision_error (`sine.decision_error_mv`) | 6.52 | 4.14 | 30.08 | 8.26 | whole stage |
| residue_output_cm (`residue.output_cm_v`), parts 1 to 4 | 0.630 to 0.642 | 0.595 to 0.608 | 0.720 to 0.733 | 0.671 to 0.682 | MDAC |
| residue_headroom (`residue.headroom_mv`), least of parts 1 to 4 | 69.0 | -32.2 | 23.2 | 184.3 | MDAC, OTA extracted |

The trim bench also prints the offset difference between conversion and cal modes
(`trim.mode_difference_mv`, not a row), 1.63 mV at most, of which about half a step is the designed
half unit. The residue is judged against 8 vin - D vref with vin and vref read at the stage's pins
1 ns before the sampling edge. On the MDAC deck, which has no ladder, vref reads 0.4000 V at the
pins; on the whole stage the ladder's 50 uA lowers it to 0.3975 V at tt (DR1).

### Residue on the MDAC

Each of the 14 thresholds (2k - 15) vref / 16 is converted once with each of its two codes: L = k
(residue -vref/2) in parts 1 and 2, and L = k - 1 (+vref/2) in parts 3 and 4. Each part adds one
point at the redundancy's edge, where a comparator 25 mV off would put the residue at +-vref: +0.4 V
at L = 14, -0.4 V at L = 0, and +50 mV and -50 mV at L = 7. Within a part the input's sign alternates
from one conversion to the next, from the far end inwards (DR4), after one warm-up at the opposite
of its first point. Every record starts from one state (the input at vcm, the selects of code 7), so
all parts at a corner share one operating point.

| corner | error_pct_fs, parts 1 to 4 | overrange_error_pct_fs, parts 1 to 4 | output common mode at the largest residue (V) | headroom (mV) | select margin (ns) | CPU a conversion (s) |
|---|---|---|---|---|---|---|
| tt | 0.031 0.027 0.023 0.028 | 0.041 0.040 0.020 0.021 | 0.630 to 0.642 | 69.0 to 79.0 | 1.65 | 10.8 to 11.0 |
| ss_hot | 0.045 0.046 0.043 0.046 | 0.062 0.060 0.055 0.053 | 0.595 to 0.608 | -32.2 to -21.9 | 3.45 | 10.1 to 10.5 |
| ss_cold | 0.078 0.067 0.053 0.058 | 0.153 0.139 0.139 0.126 | 0.720 to 0.733 | 23.2 to 36.8 | 2.33 | 10.8 to 11.8 |
| ff_cold | 0.019 0.016 0.013 0.011 | 0.019 0.022 0.001 0.006 | 0.671 to 0.682 | 184 to 194 | 0.48 | 10.7 to 11.2 |

The headroom is the smallest VDS - VDSAT of the OTA's four output devices (PSP's vds and vdss, the
PMOS loads and the NMOS cascodes of the extracted OTA) at the part's largest residue, about +-0.4 V.
At ss_hot it is negative: at a residue of +-vref one output device leaves saturation by 22 to 32 mV,
and the residue there still lies within 0.062 %FS of the ideal. The largest overrange error is
-1.22 mV at ss_cold, +0.4 V at L = 14, where the output common mode sits at 0.72 V. The deck's select
margin follows phi2 alone, because one delay serves every corner: it is milder than the whole
stage's at ss_cold (2.33 against 1.21 ns) and tighter at ff_cold (0.48 against 1.15 ns).

### The whole stage on a sine

`benches/sine.sp` converts a -1 dBFS sine (0.3565 V differential amplitude) at 167/360 of the clock
(4.639 MHz), one warm-up and 8 judged conversions a part. Each conversion steps the sine by 167
degrees, so consecutive samples nearly alternate in sign (DR4), while their phases modulo 180 degrees
walk back 13 degrees a conversion. Part 1 starts 2.5 degrees after a rising zero crossing, so its
ideal codes are 7, 8, 4, 11, 2, 13, 0 and 14; part 2, at tt only, continues 8 conversions on (0, 13,
1, 12, 4, 9, 7, 5). The array's sample is read as the summing nodes' charge once the top-plate switch
opens (`doc/failures.md`, "The voltage across the array is no sample"), and each comparator's held
signal and reference gates are read where its gate samplers open.

| run | select margin (ns) | array residue (%FS) | tracking error (mV) | lag (ps) | at the steepest slope (mV) | decision error (mV) | power (mW) | CPU a conversion (s) |
|---|---|---|---|---|---|---|---|---|
| tt part 1 | 1.69 | 0.056 | 8.56 | +365 | +3.79 | 6.52 | 0.960 | 46.5 |
| tt part 2 | 1.69 | 0.053 | 9.67 | +493 | +5.13 | 4.75 | 0.961 | 45.4 |
| ss_hot part 1 | 2.22 | 0.101 | 7.33 | +361 | +3.75 | 4.14 | 0.928 | 44.1 |
| ss_cold part 1 | 1.21 | 0.147 | 30.95 | -3028 | -31.46 | 30.08 | 0.532 | 45.2 |
| ff_cold part 1 | 1.15 | 0.078 | 7.83 | +354 | +3.68 | 8.26 | 0.916 | 45.1 |

No conversion was bad at any corner. The tracking error is the largest difference over the 14
comparators and 8 conversions between a comparator's held signal input and the array's sample; at
tt most of it is a gain of about 2.2 % in the held signals (the samplers' injection), so the lag is
taken only near zero crossings. The decision error compares each comparator's held overdrive (signal
less reference gates) with the array's sample less the threshold, for thresholds within 25 mV of the
sample: it is the figure against the plan's 6 mV tracking share. At ss_cold the comparators hold an
input 3.0 ns older than the array's sample (the gates trail the input through the cal mux and the
gate samplers, 150 to 310 kohm near mid-rail, and the samplers open 0.7 ns after phi1e), which is
31 mV at the steepest slope, over the 25 mV of the redundancy; the sample at +70.6 mV was decided as
code 9, so part 1 did not convert code 8 there. This is open (R3-4, `doc/failures.md`). At tt and
ff_cold the decision error is 6.5 and 8.3 mV, above the 6 mV share.

### Sampling distortion

`benches/sampling.sp` runs the sampling network alone at every corner: the 50 ohm sources, the 16
input TGs, the array extracted, the top-plate switches to vcmi from the real bias block, and the
real clock generator; in phi2 every bottom plate goes to vcm through its TG on phi2, with no DAC
drivers. A -1 dBFS sine at 15/32 of the clock (4.6875 MHz, the coherent frequency of 32 samples
nearest the SNDR row's 4.90 MHz) is sampled after one warm-up period, and each sample is read across
the floating top plates late in phi2. `mbark/sampling.py` gives the harmonics and fits the tracking
time constant tau(v) = tau0 + tau1 v + tau2 v^2, with the sample v - tau(v) dv/dt, gain and offset
free.

| corner | HD2 (dBc) | HD3 (dBc) | THD (dBc) | tau0 (ps) | tau2 (ps/V^2) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -123.9 | -85.7 | -85.5 | 258 | -55 | 69 |
| ss_hot | -116.6 | -64.8 | -64.5 | 431 | -612 | 69 |
| ss_cold | -118.0 | -53.9 | -53.4 | 572 | -2147 | 75 |
| ff_cold | -137.0 | -103.8 | -103.0 | 184 | +7 | 69 |

tau1 is below 0.04 ps/V at every corner. The third harmonic comes from the input TGs, whose
resistance peaks near 0.57 V at ss_cold (1.81 kohm, the input_switch_ron row) and falls at the
swing's ends. The plan's sampling line bounds these harmonics at -70 dBc, which the input switches
meet only at tt and ff_cold; the fit cannot carry the fifth harmonic (-63.3 dBc at ss_cold), which
is most of what it leaves (172 uV rms at ss_cold). The model takes tau(v) from the same deck at its
own corner (Model, below).

### Offset

The OTA's input-referred offset, from `benches/ota_offset.sp` on the drawn OTA alone in the
amplification phase (the gain bench's DC servo settles the outputs at balance, so its input
difference is the offset), 8 fixed-seed mismatch samples at each corner:

| corner | signed offsets, samples 1 to 8 (mV) | sigma (mV) | worst abs (mV) |
|---|---|---|---|
| tt | +0.727 +0.030 +0.568 -0.390 +0.662 -1.997 -0.668 +0.439 | 0.93 | 2.00 |
| ss_hot | +0.616 +0.187 +0.606 -0.419 +0.649 -1.945 -0.751 +0.506 | 0.92 | 1.95 |
| ss_cold | +1.071 -0.625 +0.451 -0.456 +0.526 -2.024 -0.341 +0.494 | 0.97 | 2.02 |
| ff_cold | +0.910 -0.285 +0.495 -0.353 +0.621 -2.062 -0.493 +0.395 | 0.94 | 2.06 |

Nothing stores this offset yet, so it reaches the residue as Vos/beta (beta 0.099, from the
feedback_factor row's 20.1 dB): 2.06 mV is 20.8 mV at the residue, within the 24 mV that the plan
gives the stage's own offset, and 2.6 mV referred to the input. The comparators keep 25 - 2.6 =
22.4 mV of the redundancy for their own error.

With the kit's mismatch the residue misses its 0.3 %FS (`make residue-mismatch`: the MDAC deck,
part 1, two fixed-seed samples at tt and ss_cold):

| run | error_pct_fs (offset included) | mean error (mV) | referred to the input (mV) | error with the mean taken out (%FS) |
|---|---|---|---|---|
| tt, nominal | 0.031 | +0.145 | +0.018 | 0.015 |
| tt, sample 1 | 1.704 | +13.27 | +1.66 | 0.055 |
| tt, sample 2 | 1.278 | +9.59 | +1.20 | 0.083 |
| ss_cold, nominal | 0.078 | +0.448 | +0.056 | 0.022 |
| ss_cold, sample 1 | 1.657 | +12.61 | +1.58 | 0.081 |
| ss_cold, sample 2 | 1.047 | +7.71 | +0.96 | 0.090 |

So the offset is the error, and what is left without it stays within 0.09 %FS. The raw figure is
open in `signoff/pending` (residue_mismatch) until the offset is stored in phi1, as the source's MDAC
does. The locked residue rows run without mismatch.

### Drawn core

| block | area | extracted devices | wiring | own row (worst) |
|---|---|---|---|---|
| ota | 157.5 x 130.7 um (20,581 um2) | 42 MOS (merged fingers), 8 MIM, 24 rppd | 1,167 fF | gain 82.79 dB at ss_hot (>= 76) |
| caparray | 6,963 um2 | 36 MIM and 88 wiring capacitors | 41.1 fF on each summing node | residue error 0.062 mV at ff_cold (<= 0.4) |

Both pass DRC (the kit's KLayout deck) and LVS (`signoff run signoff/ota.toml`,
`signoff run signoff/caparray.toml`). The OTA's input pair is common-centroid with dummies and its
mirrors and cascodes are interdigitated; the array's 2 x 8 units form a common-centroid 4 x 4 core
inside 20 dummies, with both summing nodes drawn as mirror images of each other. Each configuration
holds a planted layout fault that its row must catch: the OTA's second-stage inputs crossed onto one
net (the gain reads -74 to -69 dB) and one array unit drawn 9.05 um wide (1.02 to 1.03 mV).

![OTA layout](doc/layout_ota.png)
![Capacitor array layout](doc/layout_caparray.png)

### Trim sweep

`make trim-sweep` steps comparator 8's trim through all 128 codes at ss_cold, ss_hot and ff_cold
(schematic, no mismatch) and finds its offset at each code. The plan's bounds are a range of at least
+-74 mV about code 64 at ss_cold and ss_hot, and a step of at most 3.2 mV within that range at
ff_cold.

| corner | range below code 64 (mV) | range above (mV) | mean step (mV) | largest step (mV) | largest step within +-74 mV (mV) | bound | holds |
|---|---|---|---|---|---|---|---|
| ff_cold | 133.0 | 212.2 | 2.72 | 4.53 | 3.15 | step <= 3.2 mV | yes |
| ss_cold | 76.1 | 106.2 | 1.44 | 2.28 | 2.20 | range >= +-74 mV | yes |
| ss_hot | 105.4 | 153.7 | 2.04 | 3.11 | 2.48 | range >= +-74 mV | yes |

The steps grow with the offset, so the largest ones lie beyond +-74 mV. Bit 6 has 61 units against
the 63 of bits 0 to 5, so the step from code 63 to 64 goes back by about two units (-5.3 mV at
ff_cold). The SAR gets through that overlap, where a gap would leave an offset behind.

![Trim sweep](doc/trim_sweep.png)

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges (the OTA and
the array from their extracted layouts, the rest from schematics; no mismatch). The crossings are ss at 1.08 V and -40 C with
bcs passives (ss_cold_bcs), ff at 1.08 V and 85 C with wcs passives (ff_hot_low), and sf and fs at
1.08 V at -40 C and at 85 C. All 30 runs gave their figures, and all 90 rows were met. The worst of
each row:

| row | limit | worst at the crossings (where) |
|---|---|---|
| ota_gain | >= 76 dB | 81.9 (sf_hot) |
| ota_pm | >= 60 deg | 68.5 (sf_hot) |
| cmfb_pm | >= 45 deg | 70.4 (ss_cold_bcs) |
| feedback_factor | 17 to 22 dB | 20.0 to 20.2 |
| startup | <= 2 us | 0.13 (fs_hot) |
| sampling_before_compare | >= 0.2 ns | 0.45 (ff_hot_low) |
| input_switch_lag | 0.3 to 0.8 ns | 0.50 to 0.66 |
| phi2_after_phi1 | >= 1 ns | 3.00 (fs_cold) |
| phi2e_lead | >= 0.2 ns | 0.50 (sf_cold) |
| settling_window | >= 40 ns | 45.9 (fs_hot) |
| input_switch_ron | <= 2 kohm | 1.81 (ss_cold_bcs) |
| dac_switch_ron, reset_switch_ron | <= 5 kohm | 3.82 (ss_cold_bcs) |
| feedback_switch_ron | <= 5 kohm | 2.23 (ss_cold_bcs) |
| cmfb_switch_ron | <= 5 kohm | 4.22 (ss_cold_bcs) |

The trim bench ran at each crossing without mismatch, where its rows (8 samples) are left out: the
offset after trim was at most 1.56 mV. The whole-stage decks are not run at the crossings, and
neither are the MDAC residue deck, the sampling bench and the offset bench, which came after this
run.

### Simulation time

The stage decks run at the configuration's reltol of 1e-4 with KLU (`doc/failures.md` gives why).
The residue and agreement rows run on the MDAC alone, at 10.1 to 11.8 s of CPU a conversion, and only
the sine runs the whole stage, at 44 to 46 s a conversion (each run's `cpu_s_per_conversion`). The
clean-clone run above (`CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` in a clone beside
the project, lock compared, on 8 cores with nothing else running) took 19 minutes 51 seconds and
116.7 CPU-minutes, children included, within the budget of 30 minutes on 8 cores and 150 CPU-minutes.
On a machine of 2 cores that is about an hour of simulation, inside CI's 120 minutes. The CPU by
bench, from wrappers that timed every ngspice, Icarus, Verilator, Magic, KLayout and Yosys run of the
same CI by its working folder:

| bench | runs | CPU-minutes |
|---|---|---|
| sine, the whole stage | 5 parts of 1 warm-up and 8 conversions | 34.2 |
| residue, the MDAC | 16 parts of 1 + 8 | 26.5 |
| trim | 4 corners x 8 samples | 24.3 |
| agree, the MDAC | 4 parts of 1 + 4 static + 7 | 8.4 |
| sampling network | 4 corners | 4.7 |
| model, with its block runs | 2 corners | 3.1 |
| planted faults (the model's twice, startup, OTA, array) | | 3.7 |
| loop, startup, clkgen, switch | 4 corners each | 4.5 |
| OTA offset | 4 corners x 8 samples | 0.3 |
| analog configurations (extraction, DRC, LVS, own rows) | 2 | 0.7 |
| unit tests and logic benches | | 2.1 |
| the rest (Python, builds, the flow) | | 4.0 |
| total | | 116.7 |

The earlier clean-clone runs, which ran the residue and agreement rows on the whole stage, took 44
to 53 minutes and 297 to 320 CPU-minutes (commits 298f252 to 5ac102e). A first run of this check, at
commit ac07f18, took 22 minutes and 131 CPU-minutes, with one residue part at ss_cold stopped at its
operating point (`doc/failures.md`). A repeat at commit a05d0be (documents and plots only after
6455484), the same way but without the wrappers, took 18 minutes 50 seconds and 110.3 CPU-minutes,
with the same verdicts and figures, which moved in their fifth significant digit at most. The latest,
at commit 02fa469 (documents only), took 20 minutes 45 seconds and 121.3 CPU-minutes, the same way,
with the same verdicts; of its figures, sndr and residue_output_cm were compared and had not moved.

### Logic timing

`flow/run.sh` (bench `flow`, `make flow`) takes `stage_logic` through the kit's stock OpenROAD flow
to a routed block (713 cells after synthesis) and times it at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners with a 5 % derate and a 10 MHz clock. The decoder enters the
flow as the kit cells that the decks simulate (`build/mcs_decoder_syn.v`, written by `make logic`
with `build/mcs_decoder.sp`), kept whole and fixed (dont_touch). After the route the flow checks that
the routed decoder has the same cells and connections as `build/mcs_decoder.sp`, and fails if not.
Since the flow may not repair the decoder, its synthesis buffers every net to a fanout of 7 within
Liberty's limit of 8 (102 cells; `mbark/logic_netlist.py` fails on a net of more than 8 loads). The
bound of 1.5 ns from the comparator outputs to the selects holds with 0.25 ns to spare at the slow
corner (q[8] to selcm[7], 1.25 ns; `slow_selects.rpt`). In the flow, clk and rst_n reach the code
register through the clock tree and the reset buffers, and the decks leave out the routed wires. One
flow run takes about 3 minutes on one core.

### Model

`model/mbark_stage_model.sv` is a real-number SystemVerilog model of the stage, with an ideal 7-bit
back end (`model/backend_model.sv`) that makes 10-bit codes (code = 64 D + back-end code + 448). It
samples onto eight unit capacitors a side, each with its own error, takes its selects from the
decoder itself (`rtl/mcs_decoder.sv`), solves each summing node's charge with the commutated
feedback capacitor, and carries finite gain, single-pole settling, comparator offsets with their
trim and its calibration search, the OTA's input offset, a sampling time constant that moves with
the input, a static offset and gain error for each sign of D, and seeded noise. `python3 -m pytest
-q tests/test_model.py tests/test_model_bench.py` (in the unit tests) checks it in Icarus:

| check | result |
|---|---|
| ideal ramp, 32 hits a code | every code present, worst DNL 0.000 LSB |
| -1 dBFS sine near Nyquist, 4096 points | SNDR 60.95 dB, the ideal 10-bit quantiser's |
| one unit capacitor 1 % large | DNL of +-0.16 LSB at the transitions it switches, as the charge equations predict (+-16 e) |
| every comparator off by 20 mV / by 40 mV | no DNL change / 166 missing codes |
| A0 = 80 dB, beta = 0.105 | gain error 0.0952 % against 1/(A0 beta) = 0.0953 % |
| calibration, offsets of +20.4 / -20.4 mV at a 1 mV step | trims 84 / 44, each trip point within half a step |
| calibration with a negative step | every trim runs to 127 |
| sampling time constant of zero | residues unchanged |
| known tau0, tau1, tau2 at a known slope | the sample lags by tau(v) dv/dt, low on a rising input |
| OTA offset of +-2 mV (its inp less inn) | the residue moves by -Vos/beta, each sign |

The model bench (`signoff sim signoff/mbark_stage.toml model --corner ss_hot`, `mbark/model_bench.py`)
takes every parameter from block runs at the corner it is given, through the same cells as the decks
(OTA and array extracted):

| parameter | block run | ss_hot | ss_cold |
|---|---|---|---|
| A0, loop crossover (settling tau = 1 / 2 pi f) | the loop bench's network, AC | 82.8 dB, 40.2 MHz | 85.5 dB, 33.0 MHz |
| top-plate parasitic, from 20 log(1/beta) | the same | 267 fF | 242 fF |
| unit capacitance, each of the 16 units | the array alone, AC at 1 MHz | 135.9 fF | 135.9 fF |
| trim step and sign | comparator 8 on the ladder, offset at codes 48 and 80 | +1.83 mV | +1.30 mV |
| sampled noise (kT/C of the phi1 network) | `benches/model_sampling.sp`, .noise from 1 kHz | 96.4 uV rms | 82.8 uV rms |
| amplifier noise at the output | the loop network, .noise from 1 MHz | 914 uV rms | 746 uV rms |
| input-referred noise of a conversion | sampled and amplifier / 8, root sum of squares | 149 uV rms | 125 uV rms |
| sampling time constant, tau0 / tau1 / tau2 | `benches/sampling.sp`, fitted to its 32 samples | 431 ps / 0.001 ps/V / -612 ps/V^2 | 572 ps / -0.04 ps/V / -2147 ps/V^2 |
| OTA offset sigma | `benches/ota_offset.sp`, 8 fixed-seed mismatch runs | 0.92 mV | 0.97 mV |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate from .noise: the sampled network with every switch of phi1 on, and the amplification-phase
network with its loop closed, integrated from fclk / 10 because the output is reset every period.
The model draws it once a conversion, seeded. Each unit's measured capacitance sets its systematic
error, and each of the 200 draws adds a random error of sigma 1 % / sqrt(81 um2) = 0.111 %, read from
the kit's cap_cmim mismatch model and the unit's size in the array's netlist. The comparator offsets
are drawn with sigma 15 mV, the plan's untrimmed bound (an offset sigma of the transistors needs a
mismatch run of many comparators), and each draw is calibrated by the engine's search with the
measured step and sign. Each draw also takes an OTA input offset from the sigma that the bench
measures with the kit's mismatch switched on in its own runs (the header's corner sections swapped
for their mismatch sections, fixed seeds 1 to 8), and applies it at the OTA's input, where it reaches
the residue as Vos/beta. Each conversion of the sine takes the input's slope, and the sample lags by
tau(v) times it; the ramp's slope is about 500 V/s, so the term leaves the DNL alone. The settling
window is the 40 ns that the settling_window row holds. The static offset and gain error of each sign
of D are zero here; the agree bench measures them at tt.

Each draw converts a noise-free ramp of 16,896 points (DNL by code density, 16 hits a code, 16 LSB
past each end so that the stage's offset keeps the end codes) and a -1 dBFS sine of 4096 points at
4.8999 MHz (coherent, 2007 cycles) with its noise, once with the sampling term and once without. The
model is compiled by Verilator (about 30 s), and the 200 draws then take a few seconds.

| row | limit | ss_hot | ss_cold |
|---|---|---|---|
| dnl (`model.dnl_yield_pct`, +-0.75 LSB, no missing code) | >= 95 % | 100 % | 100 % |
| dnl_stretch (`model.dnl05_yield_pct`, +-0.5 LSB) | >= 95 % | 100 % | 100 % |
| sndr (`model.sndr_db`, 10th lowest of 200, with the sampling term) | >= 56 dB | 58.01 | **52.53** |
| SNDR without the sampling term (`model.sndr_nosampling_db`, not a row) | - | 59.19 | 59.61 |
| sndr_stretch | >= 59 dB | 58.01 | 52.53 |

The sampling term costs 1.2 dB at ss_hot and 7.1 dB at ss_cold, where the SNDR row now fails: the
transistors' third harmonic (-53.9 dBc at 4.69 MHz in the sampling bench) stands above the noise.
This is open in `signoff/pending` until the input switches are bootstrapped or widened. The fit
leaves out the fifth harmonic (-63.3 dBc at ss_cold), so the true figure there is probably a few
tenths of a dB lower. The worst DNL of any draw was 0.19 LSB at both corners. The OTA's offset made
the first runs of the wider model lose end codes on a ramp 2 LSB past each end (`doc/failures.md`).
Runs of the bench alone at each corner (`signoff sim signoff/mbark_stage.toml model --corner ss_hot`,
and `ss_cold`) took about 2 minutes of CPU each and gave the figures above, which the clean-clone run
repeated to the last digit. The planted fault `tests/faults/trim_msb_wrong_side.patch` (trim bit 6
drawn on the other x node) makes the block run measure a step of -6.44 mV; the calibration then runs
every trim to an end, and the dnl row reads 0 % (SNDR 7.8 dB) at ss_hot.

### Agreement

The agree bench (`mbark/agree.py`, bench `agree`, in four parts at tt) runs the MDAC deck once a
part, with the flash's decision forced (`benches/agree.sp` on `benches/mdac_harness.sp`). After a
warm-up, each record converts four static points, +-0.19 and +-0.21 V at D = +-4 (15 mV and more
from any threshold), and then the part's seven threshold points of the residue deck. The static
points give an offset and a gain error of the residue for each sign of D, fitted against the
model's own residue there; they are never compared. The parts run side by side and share no results,
so each part converts its own static points, at a cost of about 3 CPU-minutes for the four. The
model (`model/agree_tb.sv`) is then given each point's vin and vref as read at the pins and the
forced code, noise-free, and the residues are compared at that code. From the clean-clone run:

| part | with the static terms | without them | CPU a conversion (s) |
|---|---|---|---|
| 1 | 0.0154 %FS | 0.0314 %FS | 10.5 |
| 2 | 0.0145 | 0.0275 | 10.5 |
| 3 | 0.0158 | 0.0214 | 10.4 |
| 4 | 0.0200 | 0.0238 | 10.2 |

The static terms were -0.096 to -0.114 mV and -0.064 to -0.073 % for D >= 0, and +0.100 to +0.105 mV and
-0.040 to -0.047 % for D < 0. The row is 0.1 %FS (0.8 mV). The first runs of the bench, on the whole
stage, missed it in parts 3 and 4 (0.106 and 0.111 %FS) because the input was read inside the
sampling edge (`doc/failures.md`); every residue now reads the input 1 ns before that edge.

## Running it

You need the `signoff` command (the project's sign-off tool, installed on the machine), ngspice,
Yosys, Magic, KLayout, OpenROAD with its stock flow, Icarus Verilog, Verilator with a C++ compiler,
and Python 3 with NumPy and pytest. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items
in `signoff/pending`, which the test command prints first.

Run the whole stage converting a sine near Nyquist at typical (the main job):

    make stage

Run the unit tests and the whole sign-off run on every configuration (the test command that CI calls):

    make test

| target | what it does |
|---|---|
| `make bench BENCH=residue CORNER=ss_hot` | one bench at one corner, while you design |
| `make layout` | the drawn blocks' GDS under `build/layout/` |
| `make layout-plots` | `doc/layout_ota.png` and `doc/layout_caparray.png` |
| `make trim-sweep` | one comparator's offset against its trim code at ss_cold, ss_hot and ff_cold, and `doc/trim_sweep.png` |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make offset-windup` | the MDAC deck at ss_hot with a 4 mV OTA input offset, on a patched copy |
| `make residue-mismatch` | the MDAC residue deck with the kit's mismatch at tt and ss_cold, part 1, two samples each, and a table of each run's error and offset (a recorded run, not in CI) |
| `make datasheet-plots` | the datasheet's plots (residue with the model, offsets, loop gain, DNL, spectrum) from the last sign-off run of the stage |
| `make bench BENCH=model CORNER=ss_hot` | the model bench: block runs at the corner, then 200 draws of the model |
| `make calibration-run` | the whole calibration on transistors at tt, entered from conversion mode (a recorded run, not in CI) |
| `make flow` | the logic through the stock OpenROAD flow to a routed design under `build/flow/`, with its slack at the slow and fast corners |

## Folders

| folder | holds |
|---|---|
| `circuit/` | one SPICE block a file, the MDAC and the top |
| `layout/` | one Magic script a drawn block, and the plot script |
| `rtl/` | the logic in SystemVerilog: decoder, calibration engine and their top `stage_logic` |
| `model/` | the real-number SystemVerilog model of the stage, its ideal 7-bit back end, and its benches (unit tests, model bench, agree bench) |
| `benches/` | ngspice decks (the sine and calibration decks share `stage_harness.sp`, the residue, agree and offset wind-up decks `mdac_harness.sp` with their generated `*_forced.inc`), and the Icarus benches of the logic under `benches/logic/` |
| `flow/` | the OpenROAD flow's configuration, constraints and script |
| `crossings/` | the configuration and script of `make crossings` |
| `mismatch/` | the configuration of `make residue-mismatch`, which adds a sampled residue row to the stage's |
| `mbark/` | Python: residue, sine, sampling-distortion, DNL and SNDR measurement, the forced-code generator, trim search and sweep, the model and agree benches, decoder netlist writer and check, logic bench runner, datasheet plots |
| `signoff/` | the configurations, the locked limits copy and the open items |
| `tests/` | unit tests, `cases/` written here, `fixtures/` typed from elsewhere, `faults/` planted patches |
| `doc/` | the datasheet, design failures, the review table and the plots |
