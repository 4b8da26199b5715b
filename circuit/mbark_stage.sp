* mbark_stage: 3.5-bit MCS MDAC stage with a 14-comparator flash

.subckt mbark_stage vinp vinn vrefp vrefn vcm clk rst_n code0 code1 code2 code3 voutp voutn phi2e phi2eb
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6
+ trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6
+ trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim12_6
+ trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim13_6 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim14_6
+ cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14
+ vdd vss

* MDAC with its clocks, bias and supply decoupling
xmdac vinp vinn vrefp vrefn vcm clk voutp voutn phi1e phi2 phi2e phi2eb cclk
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8
+ vdd vss mdac

* threshold ladder
xlad vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vss ladder

* flash: comparator k trips at (2k - 15) vref / 16
xcmp1 vinp vinn t3 t29 cclk cal1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 q1 qb1 vdd vss comparator
xcmp2 vinp vinn t5 t27 cclk cal2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 q2 qb2 vdd vss comparator
xcmp3 vinp vinn t7 t25 cclk cal3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 q3 qb3 vdd vss comparator
xcmp4 vinp vinn t9 t23 cclk cal4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 q4 qb4 vdd vss comparator
xcmp5 vinp vinn t11 t21 cclk cal5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 q5 qb5 vdd vss comparator
xcmp6 vinp vinn t13 t19 cclk cal6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 q6 qb6 vdd vss comparator
xcmp7 vinp vinn t15 t17 cclk cal7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6 q7 qb7 vdd vss comparator
xcmp8 vinp vinn t17 t15 cclk cal8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6 q8 qb8 vdd vss comparator
xcmp9 vinp vinn t19 t13 cclk cal9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 q9 qb9 vdd vss comparator
xcmp10 vinp vinn t21 t11 cclk cal10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6 q10 qb10 vdd vss comparator
xcmp11 vinp vinn t23 t9 cclk cal11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6 q11 qb11 vdd vss comparator
xcmp12 vinp vinn t25 t7 cclk cal12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim12_6 q12 qb12 vdd vss comparator
xcmp13 vinp vinn t27 t5 cclk cal13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim13_6 q13 qb13 vdd vss comparator
xcmp14 vinp vinn t29 t3 cclk cal14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim14_6 q14 qb14 vdd vss comparator

* select decoder and code register (synthesised, build/mcs_decoder.sp)
xdec clk rst_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8
+ code0 code1 code2 code3 vdd vss mcs_decoder

* estimated wire loads of the flash's long nets
xcw_cclk cclk vss cparasitic c=60f
xcw_t3 t3 vss cparasitic c=15f
xcw_t5 t5 vss cparasitic c=15f
xcw_t7 t7 vss cparasitic c=15f
xcw_t9 t9 vss cparasitic c=15f
xcw_t11 t11 vss cparasitic c=15f
xcw_t13 t13 vss cparasitic c=15f
xcw_t15 t15 vss cparasitic c=15f
xcw_t17 t17 vss cparasitic c=15f
xcw_t19 t19 vss cparasitic c=15f
xcw_t21 t21 vss cparasitic c=15f
xcw_t23 t23 vss cparasitic c=15f
xcw_t25 t25 vss cparasitic c=15f
xcw_t27 t27 vss cparasitic c=15f
xcw_t29 t29 vss cparasitic c=15f
xcw_q1 q1 vss cparasitic c=10f
xcw_q2 q2 vss cparasitic c=10f
xcw_q3 q3 vss cparasitic c=10f
xcw_q4 q4 vss cparasitic c=10f
xcw_q5 q5 vss cparasitic c=10f
xcw_q6 q6 vss cparasitic c=10f
xcw_q7 q7 vss cparasitic c=10f
xcw_q8 q8 vss cparasitic c=10f
xcw_q9 q9 vss cparasitic c=10f
xcw_q10 q10 vss cparasitic c=10f
xcw_q11 q11 vss cparasitic c=10f
xcw_q12 q12 vss cparasitic c=10f
xcw_q13 q13 vss cparasitic c=10f
xcw_q14 q14 vss cparasitic c=10f

.ends mbark_stage
