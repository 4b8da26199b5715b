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
| top | `circuit/mbark_stage.sp` | the stage with 9.6 pF of supply decoupling; the decks include it with the decoder netlist `build/mcs_decoder.sp` |

## Start-up and operation

After power-up the bias block starts itself (within 2 us at every corner, the `startup` row), and
the OTA's switched-capacitor CMFB then settles over the first conversions: from a cold start its
output common mode took about seven conversions to come within 5 mV of 0.6 V (first cut, one run of 7
conversions at tt). Give the stage at least that many clocks before you use its residue. The decks
preset the CMFB's stored charge at start-up instead (`bpreset` in `benches/stage_harness.sp`), so
every record needs one warm-up conversion.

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
| voutp, voutn | out | residue 8 vin - (L - 7) vref |
| phi2e, phi2eb | out | the next stage's sampling clock and its complement |
| vdd, vss | supply | 1.08 to 1.32 V |

The calibration engine that drives the trims is not built yet (`signoff/pending`): the conversion
decks tie every trim to code 64 and every cal pin low.

## Results

@RESULTS@

## Running it

You need the `signoff` command (the project's sign-off tool, installed on the machine), ngspice,
Yosys, Magic, KLayout, Icarus Verilog and Python 3 with NumPy and pytest. Only a run whose last line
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
| `make offset-windup` | the staircase at ss_hot with a 4 mV OTA input offset, on a patched copy |

## Folders

| folder | holds |
|---|---|
| `circuit/` | one SPICE block a file, and the top |
| `layout/` | one Magic script a drawn block, and the plot script |
| `rtl/` | the decoder in SystemVerilog |
| `benches/` | ngspice decks; the residue and sine decks share `stage_harness.sp` |
| `crossings/` | the configuration and script of `make crossings` |
| `mbark/` | Python: residue measurement, trim search and sweep, decoder netlist writer |
| `signoff/` | the configurations, the locked limits copy and the open items |
| `tests/` | unit tests, `cases/` written here, `fixtures/` typed from elsewhere, `faults/` planted patches |
| `doc/` | design failures, the review table and the plots |
