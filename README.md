# mbark-stage

mbark-stage is the first stage of a 10-bit, 10 MS/s pipelined ADC on the IHP SG13G2 open PDK. It
is a 3.5-bit merged-capacitor-switching (MCS) MDAC with a gain of 8 and one commutated feedback
capacitor a side, followed by a 14-comparator StrongARM flash whose offsets are trimmed at power-up.
The stage takes a 0.8 Vpp differential input around 0.6 V, decides a code L = 0..14, and amplifies
the residue 8 vin - D vref (D = L - 7, vref = 0.4 V) for the next stage. It runs from one supply of
1.08 to 1.32 V over -40 to 85 C.

The circuit is hand-written SPICE on sg13_lv transistors, cap_cmim and rppd. The select decoder is
SystemVerilog, synthesised to the kit's standard cells, and simulated as their transistors.

## Block diagram

```
 vinp,vinn --+--> [switches: input TGs, DAC TGs, feedback TGs] <--> [caparray 2 x 8 Cu] --> [ota + SC CMFB] --> voutp,voutn
             |              ^ fb/selp/seln/selcm, gated by phi2                                ^ bias, vcmi
             +--> [comparator x14, trim, cal mux] --q1..q14--> [mcs_decoder] --> code[3:0]
                      ^ taps t3..t29
              [ladder: 32 rppd segments, vrefp..vrefn]
 clk --> [clkgen] --> phi1, phi1e, phi2, phi2e (+ complements), cclk               [bias + start-up] --> ota
```

| block | file | what it is |
|---|---|---|
| ota | `circuit/ota.sp` | two-stage Miller OTA, PMOS-input folded-cascode first stage, switched-capacitor CMFB, first-stage outputs shorted in phi1 |
| caparray | `circuit/caparray.sp` | 2 x 8 unit MIM capacitors (9 x 9 um, 123 fF) with a dummy ring |
| switches | `circuit/switches.sp` | top-plate switches on phi1e, input TGs on phi1, per-capacitor DAC and feedback TGs gated by phi2 and the selects, output reset |
| ladder | `circuit/ladder.sp` | 32 rppd segments between vrefp and vrefn, odd taps t3..t29 |
| comparator | `circuit/comparator.sp` | StrongARM with signal and reference pairs, 6-bit capacitive trim, cal mux, SR latch |
| bias | `circuit/bias.sp` | constant-gm bias with start-up, OTA bias voltages, vcmi |
| clkgen | `circuit/clkgen.sp` | non-overlapping phases, early phi1e and phi2e, comparator clock cclk |
| mcs_decoder | `rtl/mcs_decoder.sv` | selects from adjacent thermometer bits (the source's switching table), code register |
| top | `circuit/mbark_stage.sp` | the stage; the decks include it with the decoder netlist `build/mcs_decoder.sp` |

The technique follows Yoo, Jeon and Lee, "A Merged-Capacitor Switching Technique for
Sampling-Rate and Resolution Improvement of CMOS ADCs" (Journal of the Institute of Electronics
Engineers of Korea, 2000, in Korean), section IV and its Table 2.

## Results

The figures below come from one whole run of `signoff run signoff/mbark_stage.toml` (the CI check
of `make test`), schematic netlists with junction areas and estimated wire loads, nothing drawn yet.
"tt" is 1.2 V and 27 C; "worst" is the worst of the four corners (tt; ss_hot 1.08 V 85 C; ss_cold
1.08 V -40 C; ff_cold 1.32 V -40 C) and, for the trim rows, of 8 fixed-seed mismatch samples at each.
Rows that are not met, or whose part is not built yet, are listed with their reasons in
`signoff/pending`.

| row | limit | at tt | worst (corner) | status |
|---|---|---|---|---|
| residue_error (`residue.error_pct_fs`) | <= 0.3 %FS | 0.143 | 0.122 ff_cold, 0.113 ss_hot; ss_cold did not finish | open: the ss_cold run stops with "timestep too small" |
| ota_gain (`loop.a0_db`) | >= 76 dB | 86.9 | 82.8 (ss_hot) | met |
| ota_pm (`loop.pm_deg`) | >= 60 deg | 74.4 | 72.3 (ff_cold) | met |
| comp_offset_trimmed (`trim.offset_after_mv`) | <= 6 mV | 4.1 | 14.4 (ss_cold, 2 of 32 runs above 6) | open: trim range at ss_cold |
| dnl (`model.dnl_yield_pct`) | >= 95 % | - | - | open: model not built |
| sndr (`model.sndr_db`) | >= 56 dB | - | - | open: model not built |
| power (`residue.power_mw`) | <= 3.6 mW | 0.99 | tt only | met |
| agreement (`agree.residue_diff_pct_fs`) | <= 0.1 %FS | - | - | open: model not built |
| function_typical (`sine.bad_conversions`) | 0 | 0 | tt only | met |
| function (`residue.bad_conversions`) | 0 | 0 | 0 at ss_hot and ff_cold; ss_cold did not finish | open: ss_cold run |
| cmfb_pm (`loop.cm_pm_deg`) | >= 45 deg | 78.6 | 76.3 (ff_cold) | met |
| startup (`startup.settle_us`) | <= 2 us | 0 | 0.15 (ss_hot) | met |
| logic_bench, logic_reset | 0 | - | - | open: calibration engine not built |
| flow_setup, flow_hold, flow_violations | >= 0 ns, 0 | - | - | open: flow not built |
| comp_offset_untrimmed (`trim.offset_before_mv`, printed) | none | 51.3 | 64.3 (ss_cold, ss_hot) | printed |
| sndr_stretch, dnl_stretch | >= 59 dB, >= 95 % | - | - | open: model not built |

The project's own rows on the same run:

| row | limit | at tt | worst (corner) | status |
|---|---|---|---|---|
| sampling_before_compare (`clkgen.cclk_gap_ns`, DR3) | >= 0.2 ns | 0.41 | 0.28 (ff_cold) | met |
| input_switch_lag (`clkgen.phi1_lag_ns`) | 0.3 to 0.8 ns | 0.48 | 0.34 (ff_cold) | met |
| phi2_after_phi1 (`clkgen.phi2_gap_ns`, DR4) | >= 1 ns | 3.02 | 2.04 (ff_cold) | met |
| phi2e_lead (`clkgen.phi2e_lead_ns`) | >= 0.2 ns | 0.47 | 0.32 (ff_cold) | met |
| settling_window (`clkgen.settle_window_ns`) | >= 40 ns | 46.9 | 45.4 (ss_hot) | met |
| feedback_factor (`loop.feedback_db`, DR5) | 17 to 22 dB | 19.7 | 19.5 (ss_cold) | met (`signoff sim ... loop`, each corner) |
| select_margin (`residue.select_margin_ns`, DR4) | >= 0.3 ns | 2.15 | 1.49 (ff_cold); ss_cold did not finish | open: ss_cold run |

The select margin is read from the select word (bit k: select k above vdd/2). Its figures come from a
second whole run on the final code (2.15 ns at tt, 3.04 at ss_hot, 1.49 at ff_cold), which gave the
same figures as the first for every other residue row. An earlier slope-based reading took phi2's
feedthrough onto the select lines for a select change (`doc/failures.md`).

The residue is judged against 8 vin - D vref with vin and vref read at the stage's pins where the
sampling edge starts; vref at the pins reads 0.3975 V at tt, 2.5 mV below the bench's 0.4 V because of
the ladder's 50 uA in the 25 ohm source (DR1). Power counts the supply and the three reference
sources.

One conversion of the whole stage (about 2,500 transistors with the decoder's kit cells) takes about
60 s of CPU at tt: the residue staircase of 33 conversions took 34.5 minutes and the sine of 19
conversions 19.5 minutes, each on one core while the run used all 8. The plan's budget was 10 s a
conversion (DR11). The whole sign-off run took 60 minutes on 8 cores.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine),
ngspice, Yosys, Icarus Verilog and Python 3 with NumPy and pytest. Only a run that ends in
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`, which the test command prints.

Run the whole stage converting a sine near Nyquist at typical (the main job):

    make stage

Run the unit tests and the whole sign-off run (the test command that CI calls):

    make test

One bench at one corner, while designing:

    make bench BENCH=residue CORNER=ss_hot

## Folders

| folder | holds |
|---|---|
| `circuit/` | one SPICE block a file, and the top |
| `rtl/` | the decoder in SystemVerilog |
| `benches/` | ngspice decks; the residue and sine decks share `stage_harness.sp` |
| `mbark/` | Python: residue measurement, trim search, decoder netlist writer |
| `signoff/` | the sign-off configuration, the locked limits copy and the open items |
| `tests/` | unit tests, `cases/` written here, `fixtures/` typed from elsewhere, `faults/` planted patches |
| `doc/` | design failures and the review table |
