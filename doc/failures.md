# Design failures

Each entry gives the symptom, the cause and the fix. Attempts at a limit that is still missed are
recorded here too, with the run that showed the figure.

## Stage integration

**Stage unpowered in the whole-stage decks.** Symptom: the clock phases rose only to about 0.4 V and the
bias never started, while the bench supply read 1.2 V. Cause: the bench's supply net was called `vdd`,
like the corner parameter `vdd`; on the stage's long instance line ngspice read the net as `{vdd}`, a
separate floating node, so every block inside the stage sat on an unconnected supply. Fix: the bench
supply net is called `supply` (`benches/stage_harness.sp`).

**Operating point of the whole stage never converged.** Symptom: gmin stepping ran for over 7 minutes.
Cause: the floating supply above, and nodes with no DC path (the CMFB sense node, the comparators'
sampled inputs). Fix: the supply net, and a 1 Tohm shunt on every node in the stage decks
(`.option rshunt=1e12`), which leaks 12 uV from a summing node in a 50 ns hold.

**Whole-stage transient too slow.** Symptom: 110 to 150 s of CPU a conversion. Cause: the step was
capped at the deck's tstep of 0.1 ns, and reltol 1e-4 needed 3.6 iterations a step; 90 % of the time is
device evaluation and factorisation of about 2,500 PSP transistors. Fix: tstep 1 ns, and reltol 1e-3
in the stage decks only, which halved the time on 160 ns at tt and moved the residue by 3 uV. KLU was
tried and saved 10 %, so it was left off. The looser tolerance was later undone (the staircase's stop
at a clock edge, below).

## OTA and bias

**Wide single fingers carried no current.** Symptom: a 60 to 80 um single-finger PMOS carried about 1/60
of its expected current. Cause: the kit's models fail beyond about 12 um a finger. Fix: fingers of 5 um
or less, with the same finger width in every mirror.

**Summing nodes drifted in the loop bench.** Symptom: they floated to 0.77 V through gate leakage and
turned the input pair off. Fix: a DC path to vcmi in the bench.

**False DC solution of the CMFB.** Symptom: ctrl went negative, turned the off switches on and pulled
vbn negative. Fix: a clamped source and node sets in the loop bench.

**Positive common-mode loop.** Symptom: the input common mode came back through the capacitors and the
tail's output resistance with a gain above one. Fix: a cascoded tail.

**CM phase margin about 25 deg.** Cause: the output devices' gate-drain capacitance coupled the output
common mode into the shared bias lines. Fix: isolated gate lines (200 kohm, 1 pF) and a faster pcm node.

**CM offset about 30 mV.** Cause: drain-voltage sensitivity of the CMFB sense transistor. Fix: a cascoded
sense device, and a third of the load current through the CMFB.

**Gain 76 dB at ss_hot.** Cause: a plain second stage. Fix: a cascoded second stage, 83 dB at least.

**Start-up failed the slow ramp.** Cause: the core current moved 4 % over the top 8 % of the supply.
Fix: a cascode on the multiplier's wide side.

**Start-up tail of 1.5 us.** Cause: charging the OTA gate lines loaded the core. Fix: a separate
cascoded vbp output branch.

**Planted start-up fault not caught at first.** Symptom: without its injector the core restarted 1.7 us
after the fast ramp. Cause: the PMOS gate lagged the ramp. Fix: 1.35 pF from the core's gates to their
rails, so the core holds its zero state.

**OTA offset bench read 5 to 9 mV at ss_cold.** Symptom: 3 of 8 mismatch samples at ss_cold read
5.4 to 8.6 mV with both outputs at 1.08 V. Cause: the operating point was not found, and ngspice's
transient fallback leaves the DC servo's 1 TH inductors open, so the inputs were never servoed.
Extra node sets, rshunt and iteration options each mended some samples and broke others. Fix:
`benches/ota_offset.sp` walks the temperature from 25 C to the corner's in 1 C steps (`dc temp`),
each point starting from the last, and prints nothing unless the last point is at the corner's
temperature with the inputs on the servo within 1 uV, so a bad point fails the row. Where a plain
operating point converged, the two agree to about 0.1 uV. `benches/ota_gain.sp` has the same servo.

## Comparator, trim and ladder

**Kickback compressed the thresholds.** Symptom: conversion-mode offsets of about +-110 mV,
proportional to the threshold, with SAR codes near 32 and 123 mV left after trim. Cause: at the clock's
rise the input devices drew channel charge from their gates, more from high taps than low ones, and the
ladder sagged unevenly. Fix: the four gates are sampled and their switches open at the clock's rise,
with replica gates on the tap paths.

**Trim jump at the MSB.** Symptom: the 31 to 32 step was 6.8 mV against 2.8 mV elsewhere. Cause: the
bank drivers were not sized to their bits. Fix: driver widths in proportion to bit weight, and a series
device for the fixed unit.

**Latch hysteresis.** Symptom: about 15 mV of offset that depended on the preset state of q. Cause: each
NAND input sat at the top of its stack, so its gate capacitance followed the latch state. Fix: latch
inputs at the bottom of the stacks.

**Conversion and cal modes disagreed.** Symptom: a gain error of 1.3 % of the threshold between the
modes, up to +-4 mV after trim. Cause: the samplers' charge injection split by source impedance (50 ohm
for the signal, a ladder tap in cal mode). Fix: 0.3 um samplers and replica tap gates, 2.4 mV
peak-to-peak left at nominal.

**Slow and weak at ss_cold.** Symptom: 1.9 ns decisions and +-39 mV of trim range. Cause: the inputs were
in weak inversion at 1.08 V and -40 C. Fix: a small MIM gate boost driven by the delayed clock, 1.01 ns.

**Trim bench stopped on warnings.** Symptom: mismatch runs ended on "singular matrix" and "pivot not
found". Cause: the error filter matched warnings too. Fix: errors only.

**Trim bench operating point failed at ss_cold.** Cause: the tail and stack nodes float during reset.
Fix: `.option rshunt=1e12` in the bench deck.

**7-bit trim: MSB step backwards with a 1 kohm driver.** Symptom: code 63 to 64 stepped back 14 mV at
ff_cold. Cause: a unit's channel charge returns through the trim driver while the latch integrates,
and the bounce grows with the bit, so a 64-unit bit lost 9 %. Fix: bits 0 to 3 straight on their trim
inputs, bits 4 to 6 with local buffers sized to their weight.

**7-bit trim: steps back where bits move between x nodes.** Symptom: code 15 to 16 stepped +18.6 mV at
ff_cold, and with bit 6 split over both nodes the MSB step ran from -2.7 to +4.2 mV by comparator.
Cause: a unit's weight follows its own x node's load, which moves with the code and with mismatch.
Fix: every trim unit on xn, with fixed balance devices on xp.

**7-bit trim: gap at the MSB.** Symptom: 7.1 mV after trim at ss_hot, sample 3, comparator 3, code
63 sitting 8 mV below code 64 (the clean-clone CI run at commit 264504a; 31 of 32 runs held). Cause:
each device of the bank draws its own L and Vth, so bit 6 against bits 0 to 5 moved the MSB step by
-1 to +3 LSB. Fix: bit 6 of 61 units, which turns the gap into an overlap that the SAR gets through.
The trim bench then held in 32 of 32 runs, 4.06 mV at worst (ff_cold sample 2; `signoff sim
signoff/mbark_stage.toml trim --corner tt,ss_hot,ss_cold,ff_cold`).

**7-bit trim: step at ff_cold over its bound.** Symptom: `make trim-sweep` gave a largest step of
3.22 mV within +-74 mV at ff_cold, against 3.2. Cause: the steps grow with the offset, and the unit
was 0.15 x 0.27 um. Fix: units of 0.15 x 0.265 um: 3.15 mV at ff_cold, with 76.1 mV of range below
code 64 at ss_cold (at least 74).

**SR latch hysteresis.** Symptom: 3 mV at ss_cold. Cause: the 0.6 um input PMOS loaded ap differently
with q. Fix: 0.15 um, 0.75 mV. The trim bench presets q = 0 for every decision.

**Trim bench took the offset after at the last SAR trial.** Symptom: 1.5 mV above the value at the
final code. Cause: the trim sources still held the last trial code. Fix: the SAR's codes are set
first, and a test covers it.

**Undecided comparators read as 0.** Cause: the SR latch shows its preset until ap and an resolve. Fix:
the trim bench reads ap and an too and extends the transient until every comparator has decided.

**Trim bench stopped on "timestep too small" at vdd.** Cause: isolated decisions, worse with a 2.4 pF
cap_cmim on vdd, whose 55 mohm series resistor makes a 0.13 ps time constant. Fix: the bench repeats
such a decision with half the largest step, says so, and has no supply decoupling of its own.

**Trim run over its minute.** Symptom: 53 to 91 s of CPU a run on a loaded machine (first cut: 148 s
at ss_cold side by side). Cause: each decision is about 420 Newton iterations of about 920 PSP devices,
and a run takes 17 decisions. Open: a shared clock driver and a coarser offset at code 64 are left.

## Switches, clock generator and decoder

**phi1 lag out of range.** Symptom: 0.42 ns at ff_cold and 0.95 ns at ss_hot against 0.3 to 0.8 ns.
Cause: the lag was all gate delay, which spreads about 2.3 times over the corners. Fix: part of the lag
is an rppd and MIM RC of about 0.1 ns, with faster gates in the path: 0.34 to 0.72 ns.

**phi2e rose before phi2.** Symptom: 0.06 to 0.12 ns early. Cause: its own, lighter gate path. Fix:
phi2e is phi2 AND NOT clk.

**Clock generator operating point failed at ss_cold.** Symptom: gmin and source stepping failed at
1.08 V and -39 C or below. Cause: convergence with the clock low, which leaves the top plates floating.
Fix: the benches start with clk high and set node sets for the clock outputs' phase-1 state.

**Clock bench took 5.5 minutes a corner.** Cause: a 10 ps tstep capped the step. Fix: 1 ns, 35 s.

**Level count and selects shared gates.** Cause: read_slang flattens the design, so abc mixed the
thermometer count with the select logic. Fix: the hierarchy is kept through abc, then flattened.

**q8's fan-out of about 23 slowed the selects.** Fix: an abc delay target with driver and load
constraints adds buffers; latch to select fell from 0.515 to 0.445 ns at tt and from 0.825 to 0.705 ns
at ss_cold.

**Selects moved after phi2 rose (DR4).** Symptom: in the first whole-stage run at tt the last select
moved 0.25 ns after phi2 rose (`residue.select_margin_ns` = -0.25), so the previous code's pattern
reached the capacitors first. Cause: the comparators' decision through their SR latches and the decoder
took longer in the stage than the clock generator's delay chain allowed. Fix: four more long-channel
stages in phi2's delay chain (phi2 now rises 3.0 ns after cclk at tt and 3.5 ns at ss_cold, with a
settling window of 45 ns or more at every corner).

**Decoder over Liberty's fanout limit once the flow could not repair it.** Symptom: with the decoder
fixed by dont_touch so that the flow times the decks' own cells, the flow reported max_fanout at
each corner (4 violations): two buffers drove 10 loads each. Cause: the flow's repair had been
splitting those nets, and now may not. Fix: the decoder's synthesis buffers every net to a fanout
of 7, and `mbark/logic_netlist.py` fails on a net of more than 8 loads (102 cells; 0 violations,
setup slack 0.247 ns at the slow corner).

**Switch bench's operating point through the transient fallback.** Symptom: signoff noted that an
operating point converged only through ngspice's transient fallback, which leaves a node floating
or unsettled; at ss_cold 8 of the bench's operating points ended so, and every one needed gmin
stepping, with a singular matrix at the first. Cause: with every phase held, some of the drawn OTA's
inner nodes had no DC path, its first-stage outputs (outputs and ctrl forced) had nothing to set
them and sat anywhere from 0.05 to 1.03 V over the corners, and the three probed select drivers
started far from their state. Fix: `.option rshunt=1e12`, 10 kohm from each first-stage output to
0.5 V (they carry none of the probed currents), and node sets on the bias core and the drivers in
`benches/switch.sp`. No operating point takes the transient fallback at any corner now; the
figures moved by at most 0.3 ohm (cmfb_kohm at ss_cold).

## Residue

**Residue taken after the next stage's switch kicked it.** Symptom: the settled residue moved by about
3 mV just as phi2e fell. Cause: the next stage's sampling switches opening feed through to the output;
the value read at phi2e's 50 % point already held part of that kick, which comes after the next stage's
sampling instant. Fix: the residue is read where phi2e starts to fall (90 % of vdd).

**Input read during the sampling edge.** Symptom: the first whole-stage run at tt showed a residue
error of 0.65 %FS, -2.5 mV at +0.39 V, +2.8 mV at -0.39 V and -1.6 mV at +0.115 V, with the residue
fully settled. Cause: the measurement read vin at the pins where phi1e crossed 50 %; by then the
top-plate switch's edge fed through the array to the input pins, which moved by +0.32 mV at 0.39 V
(8 times that is 2.6 mV at the residue) and settled again within 1 ns. The charge had already been held.
Fix: vin and vref are read where phi1e starts to fall (90 % of vdd). The same waveforms then give
0.13 %FS (`mbark.residue` on the run of 6 conversions at tt).

**Input still read inside the sampling edge.** Symptom: the agree bench missed its row in parts 3
and 4 at tt (0.106 and 0.111 %FS), worst at the D = 0 points, with an error that grew with vin and
that no offset or gain term of each sign of D could follow. Cause: the top-plate switch's edge kicks
the pins from about 0.2 ns before phi1e's 90 % point, so the input read there was 0.1 mV (0.03 to
0.05 % of vin) off the applied value, 8 times that at the residue. Fix: a DC record (the staircase,
the agree bench's points and static run) reads vin and vref 1 ns before that point, where the pins
hold the applied value; the sine, which moves up to 11 mV in 1 ns near Nyquist, still reads at the
90 % point. The same four agree runs then give 0.014 to 0.018 %FS (0.015 to 0.028 without the static
terms). Read again the same way, the residue waves of the clean-clone run at commit 5684fbe give
0.012 to 0.040 %FS at tt instead of 0.12 to 0.16, and 0.117 at worst (ss_cold part 1) instead of 0.165.

**Residue offset with mismatch (open, R3-1).** Symptom: with the kit's mismatch the residue sits
several millivolts off the ideal at every point. The first cut's whole-stage deck gave 0.40 and
0.54 %FS in two samples at tt, part 1, every point 2.3 to 4.4 mV low. The MDAC deck with the
selects forced (`make residue-mismatch`, part 1, two fixed-seed samples a corner) gives 1.70 and
1.28 %FS at tt and 1.66 and 1.05 %FS at ss_cold, against the residue_error row's 0.3 %FS, the
points sitting 7.7 to 13.3 mV high on average. Cause: the OTA's input offset, which nothing stores in phi1 and which
reaches the residue as Vos/beta. Taken out as the mean error over the points, it leaves 0.055 to
0.090 %FS, and the OTA alone gives 0.92 to 0.97 mV sigma over 8 samples at every corner
(`ota_offset` row). Fix: open. The offset is stored in phi1 in a later step, as the source's MDAC
does. The locked residue rows run without mismatch, so CI does not see it; it stands in
`signoff/pending` (residue_mismatch).

**MDAC deck's operating point failed at ss_cold with KLU.** Symptom: gmin and source stepping failed,
then "Transient op failed, timestep too small". Cause: without the flash's and the ladder's node
sets, KLU could not find the phase-1 point that Sparse found. Fix: node sets on the OTA's first-stage
outputs (0.06 V) and outputs (0.74 V) in `benches/mdac_harness.sp`; the figures at tt did not move.
The first clean-clone CI run with the MDAC deck then stopped the same way at ss_cold in part 4 alone,
whose warm-up input was +50 mV, while part 3 converged with -50 mV. Fix: every MDAC record starts
from one state, the input at vcm and the selects of code 7, and steps to its warm-up point 2 ns in
(`mbark/forced.py`), so every part at a corner has the same operating point. All 16 parts then ran;
the residue figures at tt moved by at most 5e-6 %FS.

**The voltage across the array is no sample.** Symptom: the sine's residue read against 8 times
the voltage across the array at phi1e's fall gave 0.39 %FS at tt, with an error that followed the
input's slope. Cause: while sampling, the differential current through the switch between the
summing nodes holds them about 1.1 mV apart, and once they float they follow the bottom plates, so
the voltage across the array keeps moving after the charge is held. Fix: `mbark/sine.py` takes the
array's charge: the voltage across the array less the summing nodes' difference times their
capacitance over 8 Cu, a ratio fitted in the 0.3 ns after the switch opens (0.21 to 0.25, as the
feedback factor gives), and it fails if that charge does not hold still. The same run then reads
0.012 %FS.

**The flash samples an older input at ss_cold (open, R3-4).** Symptom: on the -1 dBFS sine at
4.64 MHz the comparators' held inputs lie up to 31 mV from the array's sample at ss_cold, a lag of
-3.0 ns (the comparators hold the earlier input), and the held overdrive misses the array's by
30 mV at threshold 9, over the 25 mV of the redundancy; the sample at +70.6 mV was taken as code 9.
At tt, ss_hot and ff_cold the lag is +0.35 to +0.49 ns and the decision error 4.1 to 8.3 mV, over the
plan's 6 mV tracking share at tt and ff_cold. Cause: the gates trail the input by about 3.5 ns
through the cal mux and the gate samplers (150 to 310 kohm near mid-rail at ss_cold), and the
samplers open 0.7 ns after phi1e. Fix: open; the flash is to sample at the array's instant with a
short tracking time constant. No conversion was bad, and the numbers are printed (the tracking rows,
no limit yet).

**phi2's feedthrough taken for a select change.** Symptom: the select margin read -0.17 to -0.25 ns
at tt and ss_hot after phi2's delay had been lengthened. Cause: the margin was taken from the slope of the
select lines above 1 V/ns; phi2's edge couples onto them through the switch drivers at up to 2 V/ns,
against 60 V/ns for a real change, and the real changes ended 3 ns before phi2 rose (ss_hot, run with
6 judged conversions). Fix: the deck writes a select word (bit k: select k above vdd/2) and the margin
is taken from its last change.

**Staircase stops at a clock edge (C1).** Symptom: in the first cut's whole sign-off run the
residue staircase at ss_cold ended at 2.26 us, in conversion 23, with "timestep too small" at the net
`supply`, so the rows residue_error, function and select_margin had no ss_cold figure. The same stop
was then found at tt and at ss_cold in shorter runs, always at 160 ns or 2.26 us. Both are the start of
a falling edge of the bench clock, a breakpoint of its source, and the stop came on the first step
after it, in conversions whose input jumps from one end of the range to the other, so that most
comparators flip. ngspice names the first node that fails its convergence test, and `supply` is the
first node in its list whose voltage no source sets, so the name marks where the Newton iterations
broke down everywhere rather than a fault of the supply itself. The attempts, each on the runs named:
1. Supply decoupling in the stage (4 x 2.4 pF MIM, `circuit/mbark_stage.sp`), with reltol 1e-3 and a
   5 ns largest step: a run of 3 conversions at tt still stopped at 160 ns, and the same run without
   the decoupling passed. The decoupling stays, because the stage needs it, but it is not the fix.
2. reltol 1e-4, the configuration's: 2.2 times the time points and iterations at tt (9,515
   iterations and 2,615 time points on 3 conversions against 4,469 and 1,147), and with a 5 ns largest
   step it stopped at 160 ns at tt as well, so the tolerance alone did not cure it then.
3. No node shunt (`rshunt`): the run of attempt 1 then passed, but at ss_cold the operating point
   failed (gmin and source stepping), so the shunt stays.
4. The same stop came with KLU and with the default solver at exactly the same iteration counts, and
   with trapezoidal integration (ss_cold, part 4), so neither round-off nor the integration method
   is the cause. With the largest step at 1 ns the case of attempt 1 passed, and so did all four tt
   parts with the first cut's comparator; but with the 7-bit comparator the stop came back 1.55 ns
   after the clock's fall (part 4 at tt with KLU, part 4 at ss_cold without), where comparator 13
   regenerates from 10 mV.
5. reltol 1e-4, the configuration's, with the 7-bit comparator: part 4 at tt, which stopped at
   1e-3, finished with either solver, and its residue moved by up to 0.31 mV against the run at 1e-3
   (-0.970 mV against -0.660 mV at +285 mV, and -0.277 against -0.122 mV at +85 mV), while the two
   solvers agreed within 1 uV. So reltol 1e-3 was neither safe nor accurate enough: the stage decks
   now run at the configuration's 1e-4.
6. KLU at 1e-4 took 28 % less time than the default solver (73 s against 101 s a conversion, part 4
   at tt, the two runs side by side on a loaded machine), but with KLU the operating point failed at
   ss_cold in one part of four (part 3 at 1e-3, "singular matrix" at ladder taps), where the default
   solver's converged in every part, so KLU stays off.
7. reltol 1e-4 with the truncation-error tolerance trtol at 70 (ten times the default, so that the
   time steps are those of reltol 1e-3): the same part gave the residues of the run at 1e-3 to within
   1 uV (-0.660 mV at +285 mV), at 63 s a conversion against 101 s. The 0.31 mV of attempt 5 is
   therefore a time-step error, and the residue needs the steps of 1e-4 (870 time points a conversion
   at tt against 370).
8. At ss_cold the operating point at 1e-4 failed in one part of four (gmin and source stepping, then
   the transient operating point), where at 1e-3 it had converged. Node sets on the ladder's taps,
   whose values are fixed by the references at every corner, let that part converge by gmin
   stepping. In the clean-clone CI run at commit 264504a the operating point of part 3 still failed
   at ss_cold (its input starts at -315 mV), while parts 1, 2 and 4 and every part at the other
   corners ran. The operating point converged in every ss_cold part at reltol 1e-3, which the
   transient cannot use (attempt 5); setting up the operating point apart from the transient's
   tolerance is the next step.
9. The comparators started the operating point from their reset state, as the trim bench's do:
   each SR latch held (`.ic` q = 0, qb = vdd) and the inner nodes set to their reset levels at code
   64 (`.nodeset`). With ap and an precharged each latch is bistable and the tail and stack nodes
   float. The latch states alone let ss_cold part 3 converge with the default solver and run to its
   end (0.084 %FS, no bad conversion, `signoff sim signoff/mbark_stage.toml residue --corner ss_cold
   --at part=3`), and ss_hot part 4, which had not finished in 80 minutes in the CI run, ran in 77 s
   a conversion. With the inner nodes set too and KLU, plain operating points converged in all 16
   residue parts and both sine parts; but the transient's own operating point, which also holds the
   `.ic` nodes, failed at ss_cold part 1 in the clean-clone CI run at commit f66d8ad, while the other
   15 parts ran. With node sets in place of the `.ic` lines, parts 3 and 4 failed instead. A 1 Gohm
   from the CMFB's floating ctrl node to vbn failed two of four parts. Which start converged changed
   with every small change: Newton from a cold start is not a method that the corner can rely on.
10. A transient operating point with every source ramped up over 100 ns and run to 300 ns
   (`optran 0 0 0 1n 300n 100n`, no Newton from a cold start) converged in all 18 runs, but it
   left the stage in a wrong state: the residue error read 12.7 %FS at tt part 1 and 39 %FS at
   ss_cold part 1, at half the supply current, so it was not taken.
11. The latches held (`.ic`) without the inner node sets, with the ladder's and the clocks' node
   sets and KLU: the transient's own operating point (each deck run to its first time point,
   which reproduced the CI run's failure at ss_cold part 1 with the inner node sets) converged in
   all 16 residue parts and both sine parts at their corners. This is the harness now.

**CI over its time and CPU budget (C3, N1; met by the seventh attempt).** Symptom: the first cut's clean-clone CI took 36
minutes on 8 cores and 205 CPU-minutes, at 43 s of CPU a conversion at tt and 72 s at ss_cold, with
ss_cold unfinished. The budget is 30 minutes on 8 cores, 150 CPU-minutes, 25 s a conversion at the
slowest corner and 20 minutes at most for any one run. Cause: about 2,400 PSP transistors evaluated
1,400 times a conversion (370 time points of which 70 rejected, 3.9 Newton iterations each, at reltol
1e-3, tt), 80 % of the time in device evaluation. The attempts:
1. The records run in parts side by side (the locked parameter part), each with one warm-up
   conversion from a preset CMFB: 9 conversions a run instead of 33.
2. The comparator went from 85 to 66 transistors, 266 fewer in the stage's 2,430.
3. A 5 ns largest step cut the time points by a fifth and KLU the factorisation by four fifths,
   but both broke runs (the staircase's stop above) and were undone.
4. reltol went back to the configuration's 1e-4, which the stop and the residue's accuracy need:
   2.3 times the time points (870 a conversion at tt). In the clean-clone CI run at commit 264504a,
   with eight stage runs side by side on 8 cores, a conversion took 114 to 232 s of CPU and a residue
   part 17 to 27 minutes, one part at ss_hot more than an hour. What is left: the operating point set
   up apart from the transient (C1), so that KLU (28 % less) can come back; fewer devices in the
   decoder's level count (about 300 of its 718 transistors); and the helpers' share of the cores.
5. KLU is back (C1, attempts 9 and 11). Side by side on a loaded machine, ss_cold part 3 took 71 s
   of CPU a conversion with KLU against 101 s with the default solver, with the same residue error
   to 2e-6 %FS (0.084281 against 0.084279 %FS), and ss_hot part 4 took 70 s against 77 s. About 92 %
   of the time is still device evaluation (ss_cold part 3: 556 of 605 s, 28,159 iterations of 2,422
   PSP transistors, 853 accepted and 224 rejected time points a conversion). Trapezoidal integration
   took another 25 % off (53 s a conversion, 624 time points) and moved the residues by up to 11 uV,
   but it was not taken: the kit's MOS models are known to stop with "timestep too small" without
   gear, and it was tried on one part only. What is left is the device count: the decoder's level
   count as a thermometer encoder (about 170 transistors less), and the comparators' 66 transistors
   each. In the clean-clone CI run at commit 9879b3f a conversion took 53 to 68 s of CPU, and the
   whole `.ci/run` 33 minutes and 204 CPU-minutes on 8 cores (against 38 minutes and 217 CPU-minutes
   at commit f66d8ad, whose runs used the inner node sets).
6. Gear of order 3 (`.option maxord=3`) on the first three conversions of residue part 1 at tt gave
   the same 1,928 accepted and 662 rejected time points and 9,229 iterations as order 2 (209 s
   against 215 s of CPU), so the option took no hold and was dropped. The run's own statistics put
   the cost where it was: a quarter of the time points rejected, 3.6 iterations a point, over 90 %
   of the time in device evaluation. What is left is the device count, and with it the plan's
   25 s a conversion is out of reach: the decoder's kit cells (about 720 transistors) and the
   comparators (924) are half of the stage's PSP devices, and both are needed as transistors in a
   whole-stage run. The agree bench (four parts of 13 conversions at tt) adds about 52 CPU-minutes
   to CI against the plan's 15.
7. The residue and agreement rows judge the MDAC alone with the flash's decision forced, at 10 to
   12 s of CPU a conversion against 44 to 46 s for the whole stage, which now converts only the
   sine (five parts). The clean-clone CI run at commit 6455484 took 19 minutes 51 seconds and
   116.7 CPU-minutes on 8 cores, within the budget; the sine takes 34 CPU-minutes, the residue 26,
   the trim runs 24 and the agree bench 8 (README, simulation time).

**Trimmed offset above 6 mV at ss_cold (fixed by the 7-bit trim).** Symptom: 14.4 mV in sample 7 at
ss_cold, 2 of the 32 runs above 6 mV (the trim bench of the whole run; 4.1 mV at tt, 3.9 at ss_hot,
5.9 at ff_cold). Cause: at ss_cold the 6-bit trim spans +-48 mV while untrimmed offsets reach 64 mV,
so the search saturates. The plan's rule for a step spread above 2 (2.3 measured) calls for a
seventh bit.

**Crossings runs shared one folder.** Symptom: the first `make crossings` printed no figure for 6
of its 30 runs ("another run is using build/signoff/crossings.sim.trim"). Cause: runs of one bench
side by side wrote to signoff's default folder. Fix: each run has its own `--out` folder; the second
run gave all 30.

## Drawn core

**Capacitor array's ratio error near its budget.** Symptom: the first draw gave 0.31 mV of residue
error from the extracted array against its 0.4 mV share (`caparray_ratio` bench, tt). Cause: each unit's
extra top-to-own-bottom capacitance ranged from 0.756 to 0.969 fF, because each summing-node strap
crossing a bottom plate's edge adds about 0.07 fF to that unit alone and units had one to three
crossings, a same-side neighbour's top plate adds about 0.075 fF at 0.6 um, and one TM1 island ended
0.9 um from a bottom plate. Fix: exactly three strap crossings a unit, 2 um between plates, a 22.6 um
channel for the spines, a second channel so every unit has one neighbour of each side, and an M5 floor
on vss under the channels. The error fell through 0.21, 0.14 and 0.087 to 0.056 mV.

**LVS refused the array's estimated wire loads.** Cause: the ideal cparasitic elements have no
layout. Fix: a drawn block drops its estimated loads from the schematic.

**Magic extracts a device a finger.** Symptom: the OTA came out as 322 PSP devices for its 41
transistors, which would multiply the whole stage's device evaluations. Fix: `make layout` also writes
`build/layout/ota.spice` with each transistor's fingers merged into one line (`ext2spice -d` keeps each
finger's junction share), which the stage's configuration uses through `extracted`. The OTA's own
configuration simulates signoff's extraction, so that its planted layout fault fails the gain row.

**rppd without EXTBlock.** Cause: Magic's GDS has no EXTBlock over rppd. Fix: a `MASKHINTS_EXTBLOCK`
property on the resistor cell.

**Loop bench's operating point stopped at ss_cold on the extracted OTA.** Symptom: "singular matrix" and
8 minutes a failing run. Cause: capacitance-only nodes (the rppd bodies) tied to ground through 1e15
ohm. Fix: the merged extraction ties them through 1 Gohm, with unchanged figures.

**Metal2 too close to the gate bar (M2.b).** Cause: the generator's full-length source and drain vias.
Fix: gates contacted on top only and vias at 80 % of the finger.

**Extraction of the hierarchical cells dropped every rppd.** Fix: the flattened cell is extracted.

**Gate rails misplaced.** Cause: Tcl's integer division (5/2 = 2). Fix: floating-point values.

**Phase margin lost to the o1p and o1n wires.** Symptom: the extracted loop bench gave about 6 deg
less than the schematic. Fix: the first-stage short transistors moved into the cascode rows and the
zero resistors beside their capacitors, which brought o1p from 52 to 38 fF.

**CMFB switches of 75 kohm at ss_cold (DR7).** Symptom: the minimum TGs (0.5 and 1 um) of the CMFB
refresh read 75 kohm at 0.6 V and 275 kohm at 0.55 V at ss_cold, against 5 kohm. Cause: both halves
are weakest at mid-rail at 1.08 V and -40 C, and the PMOS bulk sat on vdd. Fix: 6 um halves with the
PMOS in its own well on the fixed side for the gates to the output and to vcm (3.6 kohm), and 3 um
NMOS for the gates to ctrl and vbn (4.2 kohm at 0.45 V).


## Model

**Model bench stopped on its planted fault.** Symptom: with trim bit 6 on the wrong x node the model
bench exited with "no hit at end code 0: the ramp does not cover the range", so the dnl row gave no
figure, and a crash is no catch. Cause: the code-density DNL treats an end code without a hit as a
ramp too short to judge. Fix: the model bench's ramp runs 2 LSB past each end, so there an end code
without a hit is a missing code of the converter: the draw fails with no DNL figure. The fault now
reads 0 % at ss_hot.

**Model too slow in Icarus for 200 draws.** Symptom: 129 us of CPU a conversion (4.2 s for 32,768),
so 200 draws of a 16,448-point ramp and a 4096-point sine would take about 9 minutes a corner.
Cause: Icarus interprets the model and writes a line a conversion. Fix: the model bench compiles the
same sources with Verilator (about 30 s, one job) and keeps a histogram a draw: 200 draws take about
4 s, and the codes of a 32,768-point ramp came out equal to Icarus's. The unit tests stay in Icarus.

**The stage's offset cost end codes in the DNL.** Symptom: with the OTA's offset drawn in each of the
200 draws, the dnl row read 82 % at ss_hot and 81 % at ss_cold, and exactly the draws with an offset
above 1.22 mV failed, each missing 1 to 3 end codes and nothing inside. Cause: the offset shifts the
whole transfer by about 1.5 LSB a millivolt, while the ramp ran only 2 LSB past each end. Fix: the
ramp runs 16 LSB past each end (16,896 points, about ten offset sigmas), as a code-density test
overdrives both ends; 100 % at both corners. The planted trim fault still reads 0 %.

**SNDR at ss_cold with the sampling term (open, R3-5).** Symptom: the model's SNDR reads 52.53 dB at
ss_cold (10th lowest of 200 draws) against the sndr row's 56 dB; 58.01 dB at ss_hot. Without the term
it read 59.61 and 59.19 dB. Cause: the input TGs' time constant moves with the signal (1.81 kohm near
0.57 V at ss_cold, a few hundred ohms at the swing's ends): the sampling bench gives a third
harmonic of -53.9 dBc at ss_cold, -64.8 dBc at ss_hot, and the model takes it as tau(v) = 572 ps -
2147 ps/V^2 v^2 at ss_cold. Fix: open; the input switches are to be bootstrapped or widened until the
harmonics are below -70 dBc. The row stands in `signoff/pending`.

