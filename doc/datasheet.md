# mbark-stage datasheet

mbark-stage is the first stage of a 10-bit, 10 MS/s pipelined ADC on the IHP SG13G2 open PDK. It
samples a differential input on a 2 x 8 array of unit MIM capacitors, decides a code L = 0..14 with
fourteen StrongARM comparators, and amplifies the residue 8 vin - D vref (D = L - 7) with a
two-stage OTA for the next stage. The array switches its capacitors by the merged-capacitor
switching technique, with one commutated feedback capacitor a side (Yoo, Jeon and Lee, "A
Merged-Capacitor Switching Technique for Sampling-Rate and Resolution Improvement of CMOS ADCs",
section IV and Table 2). Each comparator carries a 7-bit capacitive trim that a calibration engine
sets at power-up, so the flash's offsets stay well inside the stage's redundancy.

Every figure below names its source: transistors (the OTA and the capacitor array from their
extracted layouts, capacitance only, the rest from schematics with junction areas and estimated wire
loads), the real-number model (`model/`, with its parameters taken from block runs of those
transistors at the same corner), or the routed logic. Unless a line says otherwise, the figures come
from the clean-clone run of `.ci/run` (`make test`, which runs `signoff run` on every configuration)
at commit 6455484. The residue rows judge the MDAC alone with the flash's decision forced at each
code transition and at the redundancy's edges; the whole stage converts a -1 dBFS sine near Nyquist
at every corner.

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
| load of each output (bench): the next stage's sampling network, bottom-plate sampled on phi2e | - | 4 x 123 | - | fF |
| output common mode (`residue_output_cm`) | 0.595 | - | 0.733 | V |

The rows hold for this load. A heavier load lowers the loop's phase margin: at 1 pF a side it falls
below 60 degrees at the fast corner at 1.32 V and 85 C.

The corners of the runs below are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, slow passives),
ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_cold (ff, 1.32 V, -40 C, fast passives).

## Modes and start-up

After power-up the bias core's current settles within 0.15 us at every corner (`startup`). The
OTA's current and output common mode take longer: after a fast supply ramp at ss_cold the residue
still fails its limit seven conversions later, so use the residue only after the calibration. Raise
cal_start: the engine trims comparators 1 to 14 in turn, eight clocks each, and raises cal_done 115
clocks (11.5 us) after cal_start's rise. During a calibration the comparator under trim has its
inputs tied to its own ladder taps (calK high), so the codes of those clocks are not valid. A new
rise of cal_start calibrates again from scratch; rst_n low aborts it and returns every trim to
code 64.

The whole calibration has run once on transistors at tt (`make calibration-run`): the engine in
Icarus inside ngspice drove the fourteen transistor comparators, the ladder and the clock generator,
raised cal_done 11.5 us after cal_start, and left every code within one step of the trim bench's on
the nominal models, with no wrong flash conversion before or after (README, calibration).

In conversion, each clock period has two phases. While clk is high the array samples the input and
the OTA's outputs are reset to vcm. At clk's fall the top-plate switches open (the sampling
instant), the comparators decide, the decoder sets the capacitors' selects, and phi2 then connects
each capacitor to a reference, to vcm or to the output. The next stage samples on phi2e's fall,
before phi2 opens the feedback.

## Performance

Minimum, typical (tt) and maximum over the four corners, from the clean-clone run at commit 6455484.
The trim and offset figures are over 8 fixed-seed mismatch samples at each corner, the residue
figures over the four parts of the forced-code record at each corner, and the model figures over 200
seeded draws at each slow corner.

| quantity | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| residue error at the code transitions (`residue_error`) | <= 0.3 | 0.011 | 0.031 | 0.078 (ss_cold) | %FS | transistors, MDAC |
| residue error at the redundancy's edges, residue +-vref (`residue_overrange`) | <= 0.3 | 0.001 | 0.041 | 0.153 (ss_cold) | %FS | transistors, MDAC |
| residue of the whole stage against the array's sample (`array_residue_error`) | <= 0.3 | 0.056 | 0.056 | 0.147 (ss_cold) | %FS | transistors, whole stage |
| bad conversions, -1 dBFS sine at 4.64 MHz (`function`, `function_typical`) | 0 | 0 | 0 | 0 | conversions | transistors, whole stage |
| power, vdd and references (`power`) | <= 3.6 | - | 0.961 | - | mW | transistors, tt only |
| DNL yield, +-0.75 LSB and no missing code (`dnl`) | >= 95 | 100 | - | 100 | % of 200 draws | model, ss_hot and ss_cold |
| DNL yield, +-0.5 LSB (`dnl_stretch`) | >= 95 (stretch) | 100 | - | 100 | % of 200 draws | model, ss_hot and ss_cold |
| worst DNL of any draw | - | 0.19 | - | 0.19 | LSB | model, ss_hot and ss_cold |
| SNDR at -1 dBFS, 4.90 MHz, 10th lowest of 200 (`sndr`) | >= 56 | **52.53 (ss_cold), missed** | - | 58.01 (ss_hot) | dB | model with its sampling term, noise from .noise |
| SNDR without the sampling term | - | 59.19 (ss_hot) | - | 59.61 | dB | model |
| SNDR stretch (`sndr_stretch`) | >= 59 (stretch) | 52.53 (ss_cold) | - | 58.01 | dB | model, missed |
| model against transistors at the code transitions (`agreement`) | <= 0.1 | 0.015 | 0.020 (part 4) | - | %FS | model and MDAC, tt only (0.021 to 0.031 without the static terms) |
| OTA low-frequency gain (`ota_gain`) | >= 76 | 82.8 (ss_hot) | 86.9 | 90.3 | dB | transistors, OTA extracted |
| OTA input offset, abs (`ota_offset`) | <= 2.5 | 0.03 | 2.00 | 2.06 (ff_cold) | mV | transistors, OTA extracted |
| loop phase margin, differential (`ota_pm`) | >= 60 | 67.3 (ff_cold) | 69.6 | 73.6 | deg | transistors |
| loop phase margin, common mode (`cmfb_pm`) | >= 45 | 71.8 (ff_cold) | 73.4 | 73.6 | deg | transistors |
| feedback factor, 20 log(1/beta) (`feedback_factor`) | 17 to 22 | 19.8 | 20.1 | 20.3 | dB | transistors |
| comparator offset, untrimmed (`comp_offset_untrimmed`) | - | 19.5 | 34.5 | 61.5 (ss_hot) | mV, worst of 14 | transistors, schematic |
| comparator offset after trim (`comp_offset_trimmed`) | <= 6 | 0.94 | 2.81 | 4.06 (ff_cold) | mV, worst of 14 | transistors, schematic |
| bias start-up (`startup`) | <= 2 | 0 | 0 | 0.15 (ss_hot) | us | transistors, schematic |
| select margin before phi2 (`select_margin`) | >= 0.3 | 1.15 (ff_cold) | 1.69 | 2.22 | ns | transistors, whole stage |
| input TG on-resistance (`input_switch_ron`) | <= 2 | 0.16 | 0.29 | 1.81 (ss_cold) | kohm | schematic |
| DAC TGs on-resistance (`dac_switch_ron`) | <= 5 | 0.96 | 1.22 | 3.82 (ss_cold) | kohm | schematic |
| feedback TG on-resistance (`feedback_switch_ron`) | <= 5 | 0.20 | 0.37 | 2.23 (ss_cold) | kohm | schematic |
| output reset TG on-resistance (`reset_switch_ron`) | <= 5 | 0.23 | 0.55 | 3.82 (ss_cold) | kohm | schematic |
| CMFB TGs on-resistance (`cmfb_switch_ron`) | <= 5 | 0.41 | 0.79 | 4.22 (ss_cold) | kohm | OTA extracted |
| logic self-checks failed (`logic_bench`) | 0 | - | 0 | - | failures | RTL in Icarus, the model's comparators |
| logic outputs unknown after reset (`logic_reset`) | 0 | - | 0 | - | outputs | RTL in Icarus |
| logic setup slack, routed (`flow_setup`) | >= 0 | 0.247 (slow corner) | - | - | ns | OpenROAD, stock flow |
| logic hold slack, routed (`flow_hold`) | >= 0 | 0.122 (fast corner) | - | - | ns | as above |
| routed logic's violations (`flow_violations`) | 0 | - | 0 | - | violations | as above |

"min" and "max" are the least and greatest figure of the corners; where a limit is a maximum, the
worst is the max column, and where it is a minimum, the min column, with its corner named. A typical
figure of a split record is the worst of tt's parts or samples; "transistors" means the OTA and the
array extracted. The sndr row at ss_cold is open (`signoff/pending`): the input switches are the
next design step.

### Sampling distortion

The sampling network alone (input TGs, array, top-plate switches, bias and clock generator as
transistors; `signoff sim signoff/mbark_stage.toml sampling --corner C`), a -1 dBFS sine at
4.6875 MHz, 32 coherent samples read on the top plates:

| quantity | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| HD2 (`sampling_hd2`) | -123.9 | -116.6 | -118.0 | -137.0 | dBc |
| HD3 (`sampling_hd3`) | -85.7 | -64.8 | -53.9 | -103.8 | dBc |
| THD, HD2 to HD9 (`sampling_thd`) | -85.5 | -64.5 | -53.4 | -103.0 | dBc |
| tracking time constant tau0 | 258 | 431 | 572 | 184 | ps |
| its square term tau2 | -55 | -612 | -2147 | +7 | ps/V^2 |

No limit is set yet; the harmonics are to be held at -70 dBc or below by the input switches. The
model takes tau(v) = tau0 + tau2 v^2 (the linear term is below 0.04 ps/V) from the same deck at its
corner: it moves the SNDR from 59.19 to 58.01 dB at ss_hot and from 59.61 to 52.53 dB at ss_cold.

### Flash tracking

The whole stage on the sine (`signoff sim signoff/mbark_stage.toml sine --corner C --at part=1`):
each comparator's held input against the array's sample of the same conversion.

| quantity | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| largest held-input error (`tracking_error`) | 8.56 | 7.33 | 30.95 | 7.83 | mV |
| lag near zero crossings, + when the flash holds a later input (`tracking_lag`) | +365 | +361 | -3028 | +354 | ps |
| lag times the steepest slope (`tracking_at_steepest`) | +3.79 | +3.75 | -31.46 | +3.68 | mV |
| decision error near a threshold (`decision_error`) | 6.52 | 4.14 | 30.08 | 8.26 | mV |

At ss_cold the flash holds an input 3 ns older than the array's sample, 31 mV at the sine's steepest
slope and beyond the 25 mV that the redundancy allows, though no conversion of the run was bad. You
should not count on the redundancy's full 25 mV near Nyquist at -40 C until the flash samples at the
array's instant.

### Offset

The stage's own offset comes from the OTA, whose offset nothing stores yet. Referred to the stage's
input it is Vos / (8 beta), with beta 0.099 (20.1 dB at tt, 19.8 to 20.3 dB over the corners):

| quantity | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| OTA input offset sigma, 8 samples | 0.93 | 0.92 | 0.97 | 0.94 | mV |
| OTA input offset, worst of 8 | 2.00 | 1.95 | 2.02 | 2.06 | mV |
| stage offset referred to the input, sigma | 1.17 | 1.16 | 1.22 | 1.19 | mV |
| stage offset referred to the input, worst of 8 | 2.5 | 2.5 | 2.6 | 2.6 | mV |
| comparator tolerance left, 25 mV less the worst stage offset | 22.5 | 22.5 | 22.4 | 22.4 | mV |

With the kit's mismatch the residue error reads 1.05 to 1.70 %FS at tt and ss_cold (`make
residue-mismatch`, two samples each, part 1), against the residue_error limit of 0.3 %FS; with each
run's mean offset taken out it is 0.055 to 0.090 %FS. The residue over mismatch is open until the
offset is stored in the sampling phase.

The model's parameters at its two corners, from its own block runs (`signoff sim
signoff/mbark_stage.toml model --corner ss_hot`, and ss_cold):

| parameter | ss_hot | ss_cold | block run |
|---|---|---|---|
| A0 | 82.8 dB | 85.5 dB | the loop bench's network, AC |
| loop crossover | 40.2 MHz | 33.0 MHz | the same; the settling time constant is 1 / (2 pi f) |
| unit capacitance (16 units) | 135.9 fF | 135.9 fF | the array alone, AC |
| top-plate parasitic | 267 fF | 242 fF | from 20 log(1/beta) of the loop network |
| trim step | +1.83 mV | +1.30 mV | comparator 8 on the ladder, codes 48 and 80 |
| input-referred noise of a conversion | 149 uV rms | 125 uV rms | .noise: sampled 96 / 83 uV, amplifier 914 / 746 uV at the output |
| sampling time constant tau0, tau2 | 431 ps, -612 ps/V^2 | 572 ps, -2147 ps/V^2 | the sampling deck, fitted to its samples |
| OTA offset sigma | 0.92 mV | 0.97 mV | the offset deck, 8 fixed-seed mismatch runs |
| capacitor mismatch | 0.111 % | 0.111 % | the kit's cap_cmim model, 1 % / sqrt(81 um2) |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate from .noise. The comparator offsets of the draws have sigma 15 mV, the plan's untrimmed
bound, and each draw is calibrated by the engine's search with the measured step and sign.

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

Drawn by `make datasheet-plots` (`mbark/datasheet_plots.py`) from the run above.

Residue of the MDAC at each of the 14 code transitions, with both codes, and at the redundancy's
edges, at the four corners, against the ideal transfer (top), and its error (bottom, the 0.3 %FS
limit dashed); the model at tt, given each point's forced code, drawn over it (x, top) with its
difference from the transistors (x, bottom).

![Residue](datasheet_residue.png)

Loop gain and phase of the amplification phase at the model's corners (the model bench's loop run:
OTA and array extracted).

![Loop gain](datasheet_loop.png)

Offsets of the fourteen comparators at code 64 and after the trim search, every mismatch sample at
the four corners (the 6 mV limit dashed).

![Offsets](datasheet_offsets.png)

Worst DNL of each of the 200 capacitor draws of the model at ss_hot and ss_cold (the 0.5 and
0.75 LSB limits dashed).

![DNL](datasheet_dnl.png)

Spectrum of the draw with the 10th lowest SNDR at ss_hot, a -1 dBFS sine at 4.90 MHz, 4096 points
(model, with its noise and its sampling term, whose third harmonic folds to 4.70 MHz).

![Spectrum](datasheet_spectrum.png)

One comparator's offset against its trim code at ss_cold, ss_hot and ff_cold (`make trim-sweep`).

![Trim sweep](trim_sweep.png)

The drawn OTA and capacitor array (`make layout-plots`).

![OTA layout](layout_ota.png)
![Capacitor array layout](layout_caparray.png)
