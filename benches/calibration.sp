* calibration: the engine on the fourteen comparators and the ladder

* The calibration engine runs in Icarus (d_cosim) against the transistor comparators, the ladder
* and the clock generator, wired as in the stage. The comparators first convert with the trims at
* 64 and cal_sel low (conversion mode); cal_start then rises, and after cal_done they convert
* again with the trims that the engine found.

* conversions before cal_start; the calibration's expected length, clocks from cal_start
.param nbefore=4
.param ncal=116
.csparam nbeforec={nbefore}
.csparam ncalc={ncal}
.csparam vddc={vdd}
.csparam fclkc={fclk}

* 1 Tohm from every node to ground: the sampled comparator inputs float in reset
.option rshunt=1e12
* KLU: the deck has no .noise, which KLU breaks
.option klu
* With XSPICE devices in a deck ngspice tightens trtol from 7 to 1, which took 1.7 times the time
* points; 7 is the truncation tolerance of every other deck of the stage
.option xtrtol=7

* supply and references through their real impedances, as in the stage's bench
vsup vsup_src 0 {vdd}
rsup vsup_src vdd 0.5
vrefp_s vrefp_src 0 {vcm + vref/2}
rrefp vrefp_src vrefp 25
vrefn_s vrefn_src 0 {vcm - vref/2}
rrefn vrefn_src vrefn 25

* clock: 10 MHz, high = sampling phase, 100 ps edges, 50 ohm; it falls at 60 ns, rises at 110 ns
vclk clk_src 0 pulse({vdd} 0 60n 100p 100p {0.5/fclk - 100p} {1/fclk})
rclk clk_src clk 50

* Reset pulse: the bridge into Icarus passes changes only, so rst_n starts high and falls, or the
* engine never leaves its unknown state
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})

* cal_start rises after nbefore conversions, between clock edges
vstart cal_start 0 pwl(0 0 {nbefore/fclk + 15n} 0 {nbefore/fclk + 15.1n} {vdd})

* Inputs, 10 mV beside a threshold each, held from 2 ns after a clock rise for one period:
* before cal_start +285 -185 +85 -15 mV; during the calibration +115 mV; from the first clock
* rise after the calibration's expected end +335 -335 +135 -135 +35 -35 mV
.param tafter={(nbefore + ncal) / fclk + 12n}
.param per={1/fclk}
.func vp(x) {vcm + x/2}
.func vn(x) {vcm - x/2}
vinp_s vinp_src 0 pwl(
+ 0 {vp(0.285)} 112n {vp(0.285)} 113n {vp(-0.185)} 212n {vp(-0.185)}
+ 213n {vp(0.085)} 312n {vp(0.085)} 313n {vp(-0.015)} 412n {vp(-0.015)}
+ 413n {vp(0.115)} {tafter} {vp(0.115)}
+ {tafter + 1n} {vp(0.335)} {tafter + per} {vp(0.335)} {tafter + per + 1n} {vp(-0.335)} {tafter + 2*per} {vp(-0.335)}
+ {tafter + 2*per + 1n} {vp(0.135)} {tafter + 3*per} {vp(0.135)} {tafter + 3*per + 1n} {vp(-0.135)} {tafter + 4*per} {vp(-0.135)}
+ {tafter + 4*per + 1n} {vp(0.035)} {tafter + 5*per} {vp(0.035)} {tafter + 5*per + 1n} {vp(-0.035)}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vn(0.285)} 112n {vn(0.285)} 113n {vn(-0.185)} 212n {vn(-0.185)}
+ 213n {vn(0.085)} 312n {vn(0.085)} 313n {vn(-0.015)} 412n {vn(-0.015)}
+ 413n {vn(0.115)} {tafter} {vn(0.115)}
+ {tafter + 1n} {vn(0.335)} {tafter + per} {vn(0.335)} {tafter + per + 1n} {vn(-0.335)} {tafter + 2*per} {vn(-0.335)}
+ {tafter + 2*per + 1n} {vn(0.135)} {tafter + 3*per} {vn(0.135)} {tafter + 3*per + 1n} {vn(-0.135)} {tafter + 4*per} {vn(-0.135)}
+ {tafter + 4*per + 1n} {vn(0.035)} {tafter + 5*per} {vn(0.035)} {tafter + 5*per + 1n} {vn(-0.035)}
+ )
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* clocks
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cclk vdd 0 clkgen

* threshold ladder
xlad vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 0 ladder

* flash: comparator k trips at (2k - 15) vref / 16
xcmp1 vinp vinn t3 t29 cclk cal1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 q1 qb1 vdd 0 comparator
xcmp2 vinp vinn t5 t27 cclk cal2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 q2 qb2 vdd 0 comparator
xcmp3 vinp vinn t7 t25 cclk cal3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 q3 qb3 vdd 0 comparator
xcmp4 vinp vinn t9 t23 cclk cal4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 q4 qb4 vdd 0 comparator
xcmp5 vinp vinn t11 t21 cclk cal5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 q5 qb5 vdd 0 comparator
xcmp6 vinp vinn t13 t19 cclk cal6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 q6 qb6 vdd 0 comparator
xcmp7 vinp vinn t15 t17 cclk cal7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6 q7 qb7 vdd 0 comparator
xcmp8 vinp vinn t17 t15 cclk cal8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6 q8 qb8 vdd 0 comparator
xcmp9 vinp vinn t19 t13 cclk cal9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 q9 qb9 vdd 0 comparator
xcmp10 vinp vinn t21 t11 cclk cal10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6 q10 qb10 vdd 0 comparator
xcmp11 vinp vinn t23 t9 cclk cal11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6 q11 qb11 vdd 0 comparator
xcmp12 vinp vinn t25 t7 cclk cal12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim12_6 q12 qb12 vdd 0 comparator
xcmp13 vinp vinn t27 t5 cclk cal13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim13_6 q13 qb13 vdd 0 comparator
xcmp14 vinp vinn t29 t3 cclk cal14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim14_6 q14 qb14 vdd 0 comparator

* estimated wire loads of the long nets, as in the stage
xcw_vinp vinp 0 cparasitic c=40f
xcw_vinn vinn 0 cparasitic c=40f
xcw_vrefp vrefp 0 cparasitic c=40f
xcw_vrefn vrefn 0 cparasitic c=40f
xcw_cclk cclk 0 cparasitic c=60f
xcw_phi1 phi1 0 cparasitic c=60f
xcw_phi1e phi1e 0 cparasitic c=20f
xcw_phi2 phi2 0 cparasitic c=60f
xcw_phi2e phi2e 0 cparasitic c=20f
xcw_phi1b phi1b 0 cparasitic c=60f
xcw_phi1eb phi1eb 0 cparasitic c=10f
xcw_phi2b phi2b 0 cparasitic c=30f
xcw_phi2eb phi2eb 0 cparasitic c=20f
xcw_t3 t3 0 cparasitic c=15f
xcw_t5 t5 0 cparasitic c=15f
xcw_t7 t7 0 cparasitic c=15f
xcw_t9 t9 0 cparasitic c=15f
xcw_t11 t11 0 cparasitic c=15f
xcw_t13 t13 0 cparasitic c=15f
xcw_t15 t15 0 cparasitic c=15f
xcw_t17 t17 0 cparasitic c=15f
xcw_t19 t19 0 cparasitic c=15f
xcw_t21 t21 0 cparasitic c=15f
xcw_t23 t23 0 cparasitic c=15f
xcw_t25 t25 0 cparasitic c=15f
xcw_t27 t27 0 cparasitic c=15f
xcw_t29 t29 0 cparasitic c=15f
xcw_q1 q1 0 cparasitic c=10f
xcw_q2 q2 0 cparasitic c=10f
xcw_q3 q3 0 cparasitic c=10f
xcw_q4 q4 0 cparasitic c=10f
xcw_q5 q5 0 cparasitic c=10f
xcw_q6 q6 0 cparasitic c=10f
xcw_q7 q7 0 cparasitic c=10f
xcw_q8 q8 0 cparasitic c=10f
xcw_q9 q9 0 cparasitic c=10f
xcw_q10 q10 0 cparasitic c=10f
xcw_q11 q11 0 cparasitic c=10f
xcw_q12 q12 0 cparasitic c=10f
xcw_q13 q13 0 cparasitic c=10f
xcw_q14 q14 0 cparasitic c=10f

* Calibration engine: benches/calibration_cosim.sv and rtl/cal_engine.sv, compiled by Icarus into
* the run's folder. Bridges switch at mid-rail with 100 ps edges (XSPICE's default is 1 ns).
.model engine d_cosim simulation="ivlng" sim_args=["calibration_cosim.vvp"]
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_levels dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* into the engine: clk, rst_n, cal_start, q14 .. q1
abits [
+ clk rst_n cal_start q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ ] [
+ e_clk e_rst_n e_cal_start e_q14 e_q13 e_q12 e_q11 e_q10 e_q9 e_q8 e_q7 e_q6 e_q5 e_q4 e_q3 e_q2
+ e_q1
+ ] to_bits
aengine [
+ e_clk e_rst_n e_cal_start e_q14 e_q13 e_q12 e_q11 e_q10 e_q9 e_q8 e_q7 e_q6 e_q5 e_q4 e_q3 e_q2
+ e_q1
+ ] [
+ e_cal_done e_cal14 e_cal13 e_cal12 e_cal11 e_cal10 e_cal9 e_cal8 e_cal7 e_cal6 e_cal5 e_cal4
+ e_cal3 e_cal2 e_cal1 e_trim14_6 e_trim14_5 e_trim14_4 e_trim14_3 e_trim14_2 e_trim14_1 e_trim14_0
+ e_trim13_6 e_trim13_5 e_trim13_4 e_trim13_3 e_trim13_2 e_trim13_1 e_trim13_0 e_trim12_6 e_trim12_5
+ e_trim12_4 e_trim12_3 e_trim12_2 e_trim12_1 e_trim12_0 e_trim11_6 e_trim11_5 e_trim11_4 e_trim11_3
+ e_trim11_2 e_trim11_1 e_trim11_0 e_trim10_6 e_trim10_5 e_trim10_4 e_trim10_3 e_trim10_2 e_trim10_1
+ e_trim10_0 e_trim9_6 e_trim9_5 e_trim9_4 e_trim9_3 e_trim9_2 e_trim9_1 e_trim9_0 e_trim8_6
+ e_trim8_5 e_trim8_4 e_trim8_3 e_trim8_2 e_trim8_1 e_trim8_0 e_trim7_6 e_trim7_5 e_trim7_4
+ e_trim7_3 e_trim7_2 e_trim7_1 e_trim7_0 e_trim6_6 e_trim6_5 e_trim6_4 e_trim6_3 e_trim6_2
+ e_trim6_1 e_trim6_0 e_trim5_6 e_trim5_5 e_trim5_4 e_trim5_3 e_trim5_2 e_trim5_1 e_trim5_0
+ e_trim4_6 e_trim4_5 e_trim4_4 e_trim4_3 e_trim4_2 e_trim4_1 e_trim4_0 e_trim3_6 e_trim3_5
+ e_trim3_4 e_trim3_3 e_trim3_2 e_trim3_1 e_trim3_0 e_trim2_6 e_trim2_5 e_trim2_4 e_trim2_3
+ e_trim2_2 e_trim2_1 e_trim2_0 e_trim1_6 e_trim1_5 e_trim1_4 e_trim1_3 e_trim1_2 e_trim1_1
+ e_trim1_0
+ ] engine

* out of the engine: cal_done, cal14 .. cal1, trim14[6:0] .. trim1[6:0]
alevels [
+ e_cal_done e_cal14 e_cal13 e_cal12 e_cal11 e_cal10 e_cal9 e_cal8 e_cal7 e_cal6 e_cal5 e_cal4
+ e_cal3 e_cal2 e_cal1 e_trim14_6 e_trim14_5 e_trim14_4 e_trim14_3 e_trim14_2 e_trim14_1 e_trim14_0
+ e_trim13_6 e_trim13_5 e_trim13_4 e_trim13_3 e_trim13_2 e_trim13_1 e_trim13_0 e_trim12_6 e_trim12_5
+ e_trim12_4 e_trim12_3 e_trim12_2 e_trim12_1 e_trim12_0 e_trim11_6 e_trim11_5 e_trim11_4 e_trim11_3
+ e_trim11_2 e_trim11_1 e_trim11_0 e_trim10_6 e_trim10_5 e_trim10_4 e_trim10_3 e_trim10_2 e_trim10_1
+ e_trim10_0 e_trim9_6 e_trim9_5 e_trim9_4 e_trim9_3 e_trim9_2 e_trim9_1 e_trim9_0 e_trim8_6
+ e_trim8_5 e_trim8_4 e_trim8_3 e_trim8_2 e_trim8_1 e_trim8_0 e_trim7_6 e_trim7_5 e_trim7_4
+ e_trim7_3 e_trim7_2 e_trim7_1 e_trim7_0 e_trim6_6 e_trim6_5 e_trim6_4 e_trim6_3 e_trim6_2
+ e_trim6_1 e_trim6_0 e_trim5_6 e_trim5_5 e_trim5_4 e_trim5_3 e_trim5_2 e_trim5_1 e_trim5_0
+ e_trim4_6 e_trim4_5 e_trim4_4 e_trim4_3 e_trim4_2 e_trim4_1 e_trim4_0 e_trim3_6 e_trim3_5
+ e_trim3_4 e_trim3_3 e_trim3_2 e_trim3_1 e_trim3_0 e_trim2_6 e_trim2_5 e_trim2_4 e_trim2_3
+ e_trim2_2 e_trim2_1 e_trim2_0 e_trim1_6 e_trim1_5 e_trim1_4 e_trim1_3 e_trim1_2 e_trim1_1
+ e_trim1_0
+ ] [
+ cal_done cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 d_trim14_6
+ d_trim14_5 d_trim14_4 d_trim14_3 d_trim14_2 d_trim14_1 d_trim14_0 d_trim13_6 d_trim13_5 d_trim13_4
+ d_trim13_3 d_trim13_2 d_trim13_1 d_trim13_0 d_trim12_6 d_trim12_5 d_trim12_4 d_trim12_3 d_trim12_2
+ d_trim12_1 d_trim12_0 d_trim11_6 d_trim11_5 d_trim11_4 d_trim11_3 d_trim11_2 d_trim11_1 d_trim11_0
+ d_trim10_6 d_trim10_5 d_trim10_4 d_trim10_3 d_trim10_2 d_trim10_1 d_trim10_0 d_trim9_6 d_trim9_5
+ d_trim9_4 d_trim9_3 d_trim9_2 d_trim9_1 d_trim9_0 d_trim8_6 d_trim8_5 d_trim8_4 d_trim8_3
+ d_trim8_2 d_trim8_1 d_trim8_0 d_trim7_6 d_trim7_5 d_trim7_4 d_trim7_3 d_trim7_2 d_trim7_1
+ d_trim7_0 d_trim6_6 d_trim6_5 d_trim6_4 d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0 d_trim5_6
+ d_trim5_5 d_trim5_4 d_trim5_3 d_trim5_2 d_trim5_1 d_trim5_0 d_trim4_6 d_trim4_5 d_trim4_4
+ d_trim4_3 d_trim4_2 d_trim4_1 d_trim4_0 d_trim3_6 d_trim3_5 d_trim3_4 d_trim3_3 d_trim3_2
+ d_trim3_1 d_trim3_0 d_trim2_6 d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+ d_trim1_6 d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+ ] to_levels

* trim drivers: 1 kohm a bit, as the trim bench drives them
rtrim1_0 d_trim1_0 trim1_0 1k
rtrim1_1 d_trim1_1 trim1_1 1k
rtrim1_2 d_trim1_2 trim1_2 1k
rtrim1_3 d_trim1_3 trim1_3 1k
rtrim1_4 d_trim1_4 trim1_4 1k
rtrim1_5 d_trim1_5 trim1_5 1k
rtrim1_6 d_trim1_6 trim1_6 1k
rtrim2_0 d_trim2_0 trim2_0 1k
rtrim2_1 d_trim2_1 trim2_1 1k
rtrim2_2 d_trim2_2 trim2_2 1k
rtrim2_3 d_trim2_3 trim2_3 1k
rtrim2_4 d_trim2_4 trim2_4 1k
rtrim2_5 d_trim2_5 trim2_5 1k
rtrim2_6 d_trim2_6 trim2_6 1k
rtrim3_0 d_trim3_0 trim3_0 1k
rtrim3_1 d_trim3_1 trim3_1 1k
rtrim3_2 d_trim3_2 trim3_2 1k
rtrim3_3 d_trim3_3 trim3_3 1k
rtrim3_4 d_trim3_4 trim3_4 1k
rtrim3_5 d_trim3_5 trim3_5 1k
rtrim3_6 d_trim3_6 trim3_6 1k
rtrim4_0 d_trim4_0 trim4_0 1k
rtrim4_1 d_trim4_1 trim4_1 1k
rtrim4_2 d_trim4_2 trim4_2 1k
rtrim4_3 d_trim4_3 trim4_3 1k
rtrim4_4 d_trim4_4 trim4_4 1k
rtrim4_5 d_trim4_5 trim4_5 1k
rtrim4_6 d_trim4_6 trim4_6 1k
rtrim5_0 d_trim5_0 trim5_0 1k
rtrim5_1 d_trim5_1 trim5_1 1k
rtrim5_2 d_trim5_2 trim5_2 1k
rtrim5_3 d_trim5_3 trim5_3 1k
rtrim5_4 d_trim5_4 trim5_4 1k
rtrim5_5 d_trim5_5 trim5_5 1k
rtrim5_6 d_trim5_6 trim5_6 1k
rtrim6_0 d_trim6_0 trim6_0 1k
rtrim6_1 d_trim6_1 trim6_1 1k
rtrim6_2 d_trim6_2 trim6_2 1k
rtrim6_3 d_trim6_3 trim6_3 1k
rtrim6_4 d_trim6_4 trim6_4 1k
rtrim6_5 d_trim6_5 trim6_5 1k
rtrim6_6 d_trim6_6 trim6_6 1k
rtrim7_0 d_trim7_0 trim7_0 1k
rtrim7_1 d_trim7_1 trim7_1 1k
rtrim7_2 d_trim7_2 trim7_2 1k
rtrim7_3 d_trim7_3 trim7_3 1k
rtrim7_4 d_trim7_4 trim7_4 1k
rtrim7_5 d_trim7_5 trim7_5 1k
rtrim7_6 d_trim7_6 trim7_6 1k
rtrim8_0 d_trim8_0 trim8_0 1k
rtrim8_1 d_trim8_1 trim8_1 1k
rtrim8_2 d_trim8_2 trim8_2 1k
rtrim8_3 d_trim8_3 trim8_3 1k
rtrim8_4 d_trim8_4 trim8_4 1k
rtrim8_5 d_trim8_5 trim8_5 1k
rtrim8_6 d_trim8_6 trim8_6 1k
rtrim9_0 d_trim9_0 trim9_0 1k
rtrim9_1 d_trim9_1 trim9_1 1k
rtrim9_2 d_trim9_2 trim9_2 1k
rtrim9_3 d_trim9_3 trim9_3 1k
rtrim9_4 d_trim9_4 trim9_4 1k
rtrim9_5 d_trim9_5 trim9_5 1k
rtrim9_6 d_trim9_6 trim9_6 1k
rtrim10_0 d_trim10_0 trim10_0 1k
rtrim10_1 d_trim10_1 trim10_1 1k
rtrim10_2 d_trim10_2 trim10_2 1k
rtrim10_3 d_trim10_3 trim10_3 1k
rtrim10_4 d_trim10_4 trim10_4 1k
rtrim10_5 d_trim10_5 trim10_5 1k
rtrim10_6 d_trim10_6 trim10_6 1k
rtrim11_0 d_trim11_0 trim11_0 1k
rtrim11_1 d_trim11_1 trim11_1 1k
rtrim11_2 d_trim11_2 trim11_2 1k
rtrim11_3 d_trim11_3 trim11_3 1k
rtrim11_4 d_trim11_4 trim11_4 1k
rtrim11_5 d_trim11_5 trim11_5 1k
rtrim11_6 d_trim11_6 trim11_6 1k
rtrim12_0 d_trim12_0 trim12_0 1k
rtrim12_1 d_trim12_1 trim12_1 1k
rtrim12_2 d_trim12_2 trim12_2 1k
rtrim12_3 d_trim12_3 trim12_3 1k
rtrim12_4 d_trim12_4 trim12_4 1k
rtrim12_5 d_trim12_5 trim12_5 1k
rtrim12_6 d_trim12_6 trim12_6 1k
rtrim13_0 d_trim13_0 trim13_0 1k
rtrim13_1 d_trim13_1 trim13_1 1k
rtrim13_2 d_trim13_2 trim13_2 1k
rtrim13_3 d_trim13_3 trim13_3 1k
rtrim13_4 d_trim13_4 trim13_4 1k
rtrim13_5 d_trim13_5 trim13_5 1k
rtrim13_6 d_trim13_6 trim13_6 1k
rtrim14_0 d_trim14_0 trim14_0 1k
rtrim14_1 d_trim14_1 trim14_1 1k
rtrim14_2 d_trim14_2 trim14_2 1k
rtrim14_3 d_trim14_3 trim14_3 1k
rtrim14_4 d_trim14_4 trim14_4 1k
rtrim14_5 d_trim14_5 trim14_5 1k
rtrim14_6 d_trim14_6 trim14_6 1k

* ladder taps at the operating point, as in the stage's bench
.nodeset v(t3)=0.4375 v(t5)=0.4625 v(t7)=0.4875 v(t9)=0.5125 v(t11)=0.5375
.nodeset v(t13)=0.5625 v(t15)=0.5875 v(t17)=0.6125 v(t19)=0.6375 v(t21)=0.6625
.nodeset v(t23)=0.6875 v(t25)=0.7125 v(t27)=0.7375 v(t29)=0.7625

* comparators' SR latches held at the operating point: each is bistable while ap and an are precharged
.ic v(q1)=0 v(qb1)={vdd}
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)=0 v(qb5)={vdd}
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)=0 v(qb7)={vdd}
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)=0 v(qb9)={vdd}
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)=0 v(qb11)={vdd}
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)=0 v(qb13)={vdd}
.ic v(q14)=0 v(qb14)={vdd}

* phase-1 state of the clocks at the operating point
.nodeset v(phi1)={vdd} v(phi1b)=0 v(phi1e)={vdd} v(phi1eb)=0 v(phi2)=0
.nodeset v(phi2b)={vdd} v(phi2e)=0 v(phi2eb)={vdd} v(cclk)=0

* save the nodes the measurement reads
.save v(clk) v(cclk) v(cal_start) v(cal_done) v(vinp) v(vinn) v(vrefp) v(vrefn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(cal1) v(cal2) v(cal3) v(cal4) v(cal5) v(cal6) v(cal7) v(cal8) v(cal9) v(cal10) v(cal11) v(cal12)
+ v(cal13) v(cal14)
+ v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(t15) v(t17) v(t19) v(t21) v(t23) v(t25) v(t27) v(t29)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim1_5) v(trim1_6) v(trim2_0) v(trim2_1)
+ v(trim2_2) v(trim2_3) v(trim2_4) v(trim2_5) v(trim2_6) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3)
+ v(trim3_4) v(trim3_5) v(trim3_6) v(trim4_0) v(trim4_1) v(trim4_2) v(trim4_3) v(trim4_4) v(trim4_5)
+ v(trim4_6) v(trim5_0) v(trim5_1) v(trim5_2) v(trim5_3) v(trim5_4) v(trim5_5) v(trim5_6) v(trim6_0)
+ v(trim6_1) v(trim6_2) v(trim6_3) v(trim6_4) v(trim6_5) v(trim6_6) v(trim7_0) v(trim7_1) v(trim7_2)
+ v(trim7_3) v(trim7_4) v(trim7_5) v(trim7_6) v(trim8_0) v(trim8_1) v(trim8_2) v(trim8_3) v(trim8_4)
+ v(trim8_5) v(trim8_6) v(trim9_0) v(trim9_1) v(trim9_2) v(trim9_3) v(trim9_4) v(trim9_5) v(trim9_6)
+ v(trim10_0) v(trim10_1) v(trim10_2) v(trim10_3) v(trim10_4) v(trim10_5) v(trim10_6) v(trim11_0)
+ v(trim11_1) v(trim11_2) v(trim11_3) v(trim11_4) v(trim11_5) v(trim11_6) v(trim12_0) v(trim12_1)
+ v(trim12_2) v(trim12_3) v(trim12_4) v(trim12_5) v(trim12_6) v(trim13_0) v(trim13_1) v(trim13_2)
+ v(trim13_3) v(trim13_4) v(trim13_5) v(trim13_6) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3)
+ v(trim14_4) v(trim14_5) v(trim14_6)

.control
* run the conversions, the calibration and the conversions after it
let tperiod = 1/fclkc
let tstop = (nbeforec + ncalc + 7) * tperiod
tran 1n $&tstop
rusage all

* take every node on a 1 ns grid: the latch outputs, cal_sel and the trims are read 2 ns before a
* clock rise, where they have long settled
linearize
let vth = vddc/2
let code1 = 1 * (v(trim1_0) gt vth) + 2 * (v(trim1_1) gt vth) + 4 * (v(trim1_2) gt vth) + 8 * (v(trim1_3) gt vth) + 16 * (v(trim1_4) gt vth) + 32 * (v(trim1_5) gt vth) + 64 * (v(trim1_6) gt vth)
let code2 = 1 * (v(trim2_0) gt vth) + 2 * (v(trim2_1) gt vth) + 4 * (v(trim2_2) gt vth) + 8 * (v(trim2_3) gt vth) + 16 * (v(trim2_4) gt vth) + 32 * (v(trim2_5) gt vth) + 64 * (v(trim2_6) gt vth)
let code3 = 1 * (v(trim3_0) gt vth) + 2 * (v(trim3_1) gt vth) + 4 * (v(trim3_2) gt vth) + 8 * (v(trim3_3) gt vth) + 16 * (v(trim3_4) gt vth) + 32 * (v(trim3_5) gt vth) + 64 * (v(trim3_6) gt vth)
let code4 = 1 * (v(trim4_0) gt vth) + 2 * (v(trim4_1) gt vth) + 4 * (v(trim4_2) gt vth) + 8 * (v(trim4_3) gt vth) + 16 * (v(trim4_4) gt vth) + 32 * (v(trim4_5) gt vth) + 64 * (v(trim4_6) gt vth)
let code5 = 1 * (v(trim5_0) gt vth) + 2 * (v(trim5_1) gt vth) + 4 * (v(trim5_2) gt vth) + 8 * (v(trim5_3) gt vth) + 16 * (v(trim5_4) gt vth) + 32 * (v(trim5_5) gt vth) + 64 * (v(trim5_6) gt vth)
let code6 = 1 * (v(trim6_0) gt vth) + 2 * (v(trim6_1) gt vth) + 4 * (v(trim6_2) gt vth) + 8 * (v(trim6_3) gt vth) + 16 * (v(trim6_4) gt vth) + 32 * (v(trim6_5) gt vth) + 64 * (v(trim6_6) gt vth)
let code7 = 1 * (v(trim7_0) gt vth) + 2 * (v(trim7_1) gt vth) + 4 * (v(trim7_2) gt vth) + 8 * (v(trim7_3) gt vth) + 16 * (v(trim7_4) gt vth) + 32 * (v(trim7_5) gt vth) + 64 * (v(trim7_6) gt vth)
let code8 = 1 * (v(trim8_0) gt vth) + 2 * (v(trim8_1) gt vth) + 4 * (v(trim8_2) gt vth) + 8 * (v(trim8_3) gt vth) + 16 * (v(trim8_4) gt vth) + 32 * (v(trim8_5) gt vth) + 64 * (v(trim8_6) gt vth)
let code9 = 1 * (v(trim9_0) gt vth) + 2 * (v(trim9_1) gt vth) + 4 * (v(trim9_2) gt vth) + 8 * (v(trim9_3) gt vth) + 16 * (v(trim9_4) gt vth) + 32 * (v(trim9_5) gt vth) + 64 * (v(trim9_6) gt vth)
let code10 = 1 * (v(trim10_0) gt vth) + 2 * (v(trim10_1) gt vth) + 4 * (v(trim10_2) gt vth) + 8 * (v(trim10_3) gt vth) + 16 * (v(trim10_4) gt vth) + 32 * (v(trim10_5) gt vth) + 64 * (v(trim10_6) gt vth)
let code11 = 1 * (v(trim11_0) gt vth) + 2 * (v(trim11_1) gt vth) + 4 * (v(trim11_2) gt vth) + 8 * (v(trim11_3) gt vth) + 16 * (v(trim11_4) gt vth) + 32 * (v(trim11_5) gt vth) + 64 * (v(trim11_6) gt vth)
let code12 = 1 * (v(trim12_0) gt vth) + 2 * (v(trim12_1) gt vth) + 4 * (v(trim12_2) gt vth) + 8 * (v(trim12_3) gt vth) + 16 * (v(trim12_4) gt vth) + 32 * (v(trim12_5) gt vth) + 64 * (v(trim12_6) gt vth)
let code13 = 1 * (v(trim13_0) gt vth) + 2 * (v(trim13_1) gt vth) + 4 * (v(trim13_2) gt vth) + 8 * (v(trim13_3) gt vth) + 16 * (v(trim13_4) gt vth) + 32 * (v(trim13_5) gt vth) + 64 * (v(trim13_6) gt vth)
let code14 = 1 * (v(trim14_0) gt vth) + 2 * (v(trim14_1) gt vth) + 4 * (v(trim14_2) gt vth) + 8 * (v(trim14_3) gt vth) + 16 * (v(trim14_4) gt vth) + 32 * (v(trim14_5) gt vth) + 64 * (v(trim14_6) gt vth)

* write the waveforms for mbark.calibration_run
set wr_singlescale
set wr_vecnames
wrdata calibration_wave.txt v(clk) v(cclk) v(cal_start) v(cal_done) v(vinp) v(vinn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(cal1) v(cal2) v(cal3) v(cal4) v(cal5) v(cal6) v(cal7) v(cal8) v(cal9) v(cal10) v(cal11) v(cal12)
+ v(cal13) v(cal14)
+ v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(t15) v(t17) v(t19) v(t21) v(t23) v(t25) v(t27) v(t29)
+ code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
echo "calibration_wave $&nbeforec $&ncalc"
.endc
.end
