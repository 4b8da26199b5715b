* comparator: StrongARM with reference pair, capacitive trim and cal mux

.subckt comparator inp inn refp refn clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

* clock buffers
xmk1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ opens the gate samplers one delay after clk
xmk1p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ opens the gate samplers one delay after clk
xmk2n ckd ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives tail, resets and 4 x 5 fF boost caps
xmk2p ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives tail, resets and 4 x 5 fF boost caps

* cal select
xmcn calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static, and drives the half unit
xmcp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static, and drives the half unit

* input mux: signal in conversion, taps in cal mode
xmsan inp calb mp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one size in both paths into the signal samplers
xmsap inp cal mp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one size in both paths into the signal samplers
xmsbn inn calb mn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa
xmsbp inn cal mn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa
xmran refp cal mp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa: cal mode sees the conversion path
xmrap refp calb mp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa: cal mode sees the conversion path
xmrbn refn cal mn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa
xmrbp refn calb mn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa

* gate samplers: they open at the clock's rise, so the decision's kickback reaches neither the shared inputs nor the ladder
xmgan mp ckb gp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum: their injection splits by source impedance
xmgap mp clk gp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ near minimum: their injection splits by source impedance
xmgbn mn ckb gn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga
xmgbp mn clk gn vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga
xmgcn refp ckb hp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga, straight from the tap
xmgcp refp clk hp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga, straight from the tap
xmgdn refn ckb hn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga, straight from the tap
xmgdp refn clk hn vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga, straight from the tap

* gate boost: the rising ckd lifts the four sampled gates alike, for overdrive at ss_cold
xcba gp ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbb gn ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbc hp ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbd hn ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate

* input pairs, each device its own line
xm1 xp gp tail vss sg13_lv_nmos w=4u l=0.27u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1 um2 a device for matching
xm2 xn gn tail vss sg13_lv_nmos w=4u l=0.27u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1
xm3 xp hn tail vss sg13_lv_nmos w=4u l=0.27u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1
xm4 xn hp tail vss sg13_lv_nmos w=4u l=0.27u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1

* tail
xmt tail ckd vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sets the x-node discharge, so the decision time at ss_cold

* latch
xm5 ap an xp vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ regeneration near mid-rail at ss_cold, 1.08 V
xm6 an ap xn vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5
xm7 ap an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5
xm8 an ap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5

* reset
xm9 ap ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm10 an ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm11 xp ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm12 xn ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long

* Trim bank. A unit is a 0.15 x 0.265 um MOS capacitor on xn, inverted (about 0.4 fF) while its
* channel terminal is low, so every bit that is high raises the trip point. 0.265 um and not 0.27:
* the step at ff_cold within +-74 mV was 3.22 mV against 3.2, and the range at ss_cold keeps 76 mV.
* All units sit on one node: a unit's weight follows the state of its x node, so units on xp weighed
* up to 30 % more or less than those on xn, by the code and by each comparator's own mismatch, and
* the MSB step ran from -1 to +2 LSB. A unit's channel charge returns through whatever drives its
* terminal, and a 1 kohm driver already takes 9 % from a 64-unit bit. So bits 0 to 3 (at most 8
* units) hang straight on their trim inputs, and bits 4 to 6 have local buffers of 0.15 um pull-down
* a unit, so every unit sees one RC. Bit 6 has 61 units, not 64: each device's capacitance carries
* its own mismatch, and bit 6 against bits 0 to 5 moved the step from code 63 to 64 by -1 to +3 LSB
* over fourteen comparators. Three units less turn every gap there into an overlap, which the SAR
* gets through.

* bits 0 to 3
xb0 trim0 xn trim0 vss sg13_lv_nmos w=0.15u l=0.265u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1 unit
xb1 trim1 xn trim1 vss sg13_lv_nmos w=0.3u l=0.265u ng=2 as=0.087p ad=0.087p ps=1.76u pd=1.76u $ 2 units
xb2 trim2 xn trim2 vss sg13_lv_nmos w=0.6u l=0.265u ng=4 as=0.174p ad=0.174p ps=3.52u pd=3.52u $ 4 units
xb3 trim3 xn trim3 vss sg13_lv_nmos w=1.2u l=0.265u ng=8 as=0.348p ad=0.348p ps=7.04u pd=7.04u $ 8 units

* bit 4
xd4n u4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static, drives xe4 only
xd4p u4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static, drives xe4 only
xe4n w4 u4 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 16 units
xe4p w4 u4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ holds the idle state only
xb4 w4 xn w4 vss sg13_lv_nmos w=2.4u l=0.265u ng=16 as=0.696p ad=0.696p ps=14.08u pd=14.08u $ 16 units

* bit 5
xd5n u5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xd4n
xd5p u5 trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xd4p
xe5n w5 u5 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 32 units
xe5p w5 u5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ holds the idle state only
xb5 w5 xn w5 vss sg13_lv_nmos w=4.8u l=0.265u ng=32 as=1.392p ad=1.392p ps=28.16u pd=28.16u $ 32 units

* bit 6
xd6n u6 trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xd4n
xd6p u6 trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xd4p
xe6n w6 u6 vss vss sg13_lv_nmos w=9.15u l=0.13u ng=2 as=1.327p ad=1.327p ps=9.73u pd=9.73u $ 61 units
xe6p w6 u6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ holds the idle state only
xb6 w6 xn w6 vss sg13_lv_nmos w=9.15u l=0.265u ng=61 as=2.6535p ad=2.6535p ps=53.68u pd=53.68u $ 61 units, not 64: see above

* balance of code 64 on xp: 63 inverted units and 61 idle ones, as xn holds then
xbh vss xp vss vss sg13_lv_nmos w=9.45u l=0.265u ng=63 as=2.7405p ad=2.7405p ps=55.44u pd=55.44u $ 63 units
xbl vdd xp vdd vss sg13_lv_nmos w=9.15u l=0.265u ng=61 as=2.6535p ad=2.6535p ps=53.68u pd=53.68u $ 61 units

* half unit: inverted in cal mode only, so the SAR leaves the conversion-mode trip within half a
* step; no device is small enough for half a unit, so it is the difference of two on opposite sides
xbc calb xn calb vss sg13_lv_nmos w=0.15u l=0.24u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 0.11 um longer than xbd
xbd calb xp calb vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ the difference is half of a unit

* SR latch: the latch inputs sit at the bottom of each stack, so their load does not depend on the state
xmq1 q ap vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum: its gate load on ap follows q, and 0.6 um gave 3 mV of hysteresis at ss_cold
xmq2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ light load on the latch nodes
xmq3 q qb sq vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq2
xmq4 sq ap vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq2
xmb1 qb an vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as xmq1
xmb2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq2
xmb3 qb q sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq2
xmb4 sb an vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq2
.ends comparator
