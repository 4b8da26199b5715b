# mbark-stage datasheet

mbark-stage is the first stage of a 10-bit, 10 MS/s pipelined ADC on the IHP SG13G2 open PDK. It
samples a differential input on a 2 x 8 array of unit MIM capacitors, decides a code L = 0..14 with
fourteen StrongARM comparators, and amplifies the residue 8 vin - D vref (D = L - 7) with a
two-stage OTA for the next stage. The array switches its capacitors by the merged-capacitor
switching technique, with one commutated feedback capacitor a side (Yoo, Jeon and Lee, "A
Merged-Capacitor Switching Technique for Sampling-Rate and Resolution Improvement of CMOS ADCs",
section IV and Table 2). Each comparator carries a 7-bit capacitive trim that a calibration engine
sets at power-up, so the flash's offsets stay well inside the stage's redundancy.

This is a first cut of the datasheet. Every figure in it comes from transistor-level runs: the OTA
and the capacitor array from their extracted layouts (capacitance only), the rest from schematics.
The real-number model (`model/`) runs only at default parameters so far; its bench, which gives
the DNL, SNDR and model-agreement figures and their plots, is not built yet (`signoff/pending`).

## Pins

| pin | direction | what it is |
|---|---|---|
| vinp, vinn | in | differential input, 0.8 Vpp full scale around vcm |
| vrefp, vrefn | in | references, 0.8 V and 0.4 V (vref = 0.4 V) |
| vcm | in | common mode, 0.6 V |
| clk | in | 10 MHz clock, high for sampling |
| rst_n | in | reset, active low, asynchronous |
| cal_start | in | a rise starts a calibration (logic, `rtl/stage_logic.sv`) |
| code0 .. code3 | out | the stage code L, registered at clk's rise |
| voutp, voutn | out | residue 8 vin - (L - 7) vref |
| phi2e, phi2eb | out | the next stage's sampling clock and its complement |
| cal_done | out | high once every comparator is trimmed (logic) |
| vdd, vss | supply | one supply for analog and logic |

In the transistor netlist `circuit/mbark_stage.sp` the calibration engine's outputs appear as
pins: trimK_0 .. trimK_6 (the trim code of comparator K, 64 for none) and calK (ties comparator
K's inputs to its own taps).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock | - | 10 | - | MHz |
| input, differential | -0.4 | - | 0.4 | V |
| input common mode | - | 0.6 | - | V |
| vref = vrefp - vrefn | - | 0.4 | - | V |
| source impedance of the input (bench) | - | 50 | - | ohm a side |
| impedance of each reference pin (bench) | - | 25 | - | ohm |

The corners of the runs below are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, slow passives),
ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_cold (ff, 1.32 V, -40 C, fast passives).

## Modes and start-up

After power-up the bias block starts itself within 0.15 us at every corner. The OTA's
switched-capacitor CMFB has no DC state, so from a cold start its output common mode takes about
seven conversions to come within 5 mV of 0.6 V: give the stage that many clocks before you use its
residue. Then raise cal_start: the engine trims comparators 1 to 14 in turn, eight clocks each, and
raises cal_done 115 clocks (11.5 us) after cal_start's rise. During a calibration the comparator
under trim has its inputs tied to its own ladder taps (calK high), so the codes of those clocks are
not valid. A new rise of cal_start calibrates again from scratch; rst_n low aborts it and returns
every trim to code 64.

In conversion, each clock period has two phases. While clk is high the array samples the input and
the OTA's outputs are reset to vcm. At clk's fall the top-plate switches open (the sampling
instant), the comparators decide, the decoder sets the capacitors' selects, and phi2 then connects
each capacitor to a reference, to vcm or to the output. The next stage samples on phi2e's fall,
before phi2 opens the feedback.

## Performance

Minimum, typical (tt) and maximum over the four corners, from the clean-clone run of `.ci/run`
(`make test`) at commit 9879b3f; the trim figures are over 8 fixed-seed mismatch samples at each
corner, and the residue figures over the four parts of the staircase at each corner.

| quantity | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| residue error beside each transition (`residue_error`) | <= 0.3 | 0.027 | 0.158 | 0.165 (ss_cold) | %FS | transistors, OTA and array extracted |
| bad conversions, staircase (`function`) | 0 | 0 | 0 | 0 | conversions | as above |
| bad conversions, -1 dBFS sine at 7/16 of the clock (`function_typical`) | 0 | - | 0 | - | conversions | as above, tt only |
| power, vdd and references (`power`) | <= 3.6 | - | 0.96 | - | mW | as above, tt only |
| OTA low-frequency gain (`ota_gain`) | >= 76 | 82.8 (ss_hot) | 86.9 | 90.3 | dB | OTA extracted |
| loop phase margin, differential (`ota_pm`) | >= 60 | 67.3 (ff_cold) | 69.6 | 73.6 | deg | OTA and array extracted |
| loop phase margin, common mode (`cmfb_pm`) | >= 45 | 71.8 (ff_cold) | 73.4 | 73.6 | deg | as above |
| feedback factor, 20 log(1/beta) (`feedback_factor`) | 17 to 22 | 19.8 | 20.1 | 20.3 | dB | as above |
| comparator offset, untrimmed (`comp_offset_untrimmed`) | - | 19.5 | 52.5 | 61.5 (ss_hot) | mV, worst of 14 | schematic |
| comparator offset after trim (`comp_offset_trimmed`) | <= 6 | 0.94 | 2.81 | 4.06 (ff_cold) | mV, worst of 14 | schematic |
| bias start-up (`startup`) | <= 2 | 0 | 0 | 0.15 (ss_hot) | us | schematic |
| select margin before phi2 (`select_margin`) | >= 0.3 | 1.13 (ss_cold) | 1.69 | 2.36 | ns | transistors, OTA and array extracted |
| input TG on-resistance (`input_switch_ron`) | <= 2 | 0.16 | 0.29 | 1.81 (ss_cold) | kohm | schematic |
| DAC TGs on-resistance (`dac_switch_ron`) | <= 5 | 0.96 | 1.22 | 3.82 (ss_cold) | kohm | schematic |
| feedback TG on-resistance (`feedback_switch_ron`) | <= 5 | 0.20 | 0.37 | 2.23 (ss_cold) | kohm | schematic |
| output reset TG on-resistance (`reset_switch_ron`) | <= 5 | 0.23 | 0.55 | 3.82 (ss_cold) | kohm | schematic |
| CMFB TGs on-resistance (`cmfb_switch_ron`) | <= 5 | 0.41 | 0.79 | 4.22 (ss_cold) | kohm | OTA extracted |
| logic setup slack, routed (`flow_setup`) | >= 0 | 0.29 (slow corner) | - | - | ns | OpenROAD, stock flow |
| logic hold slack, routed (`flow_hold`) | >= 0 | 0.11 (fast corner) | - | - | ns | as above |
| DNL, SNDR, model agreement | see the specification | - | - | - | - | not built yet |

"min" and "max" are the least and greatest figure of the corners; where a limit is a maximum, the
worst is the max column, and where it is a minimum, the min column, with its corner named.

### Clock edges

| quantity | limit | min | typ | max | unit |
|---|---|---|---|---|---|
| cclk after the top-plate switch is off | >= 0.2 | 0.28 (ff_cold) | 0.41 | 0.64 | ns |
| phi1 after phi1e | 0.3 to 0.8 | 0.34 (ff_cold) | 0.48 | 0.72 | ns |
| phi2 after phi1 | >= 1 | 2.04 (ff_cold) | 3.02 | 4.52 | ns |
| phi2e's fall before phi2's | >= 0.2 | 0.32 (ff_cold) | 0.47 | 0.70 | ns |
| amplification window (phi2 high) | >= 40 | 45.4 (ss_hot) | 46.9 | 47.9 | ns |

All from the clock generator's schematic, in the same run.

## Plots

Residue beside each of the 14 code transitions and at the ends of the range, at the four corners,
against the ideal transfer (top), and its error (bottom, the limit dashed). Drawn by
`make datasheet-plots` (`mbark/datasheet_plots.py`) from the run above.

![Residue](datasheet_residue.png)

Offsets of the fourteen comparators at code 64 and after the trim search, every mismatch sample at
the four corners (the same run and script; the 6 mV limit dashed).

![Offsets](datasheet_offsets.png)

One comparator's offset against its trim code at ss_cold, ss_hot and ff_cold (`make trim-sweep`).

![Trim sweep](trim_sweep.png)

The drawn OTA and capacitor array (`make layout-plots`).

![OTA layout](layout_ota.png)
![Capacitor array layout](layout_caparray.png)

Not drawn yet: the OTA's loop gain and phase (the loop bench prints its figures but writes no
curve), the DNL histogram and yield, and the SNDR spectrum, which come with the model.
