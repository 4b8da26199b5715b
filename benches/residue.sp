* residue: MDAC residue beside every code transition

* parts: every fourth magnitude, each part alternating ends (+a, -a, +b, -b ...)
* magnitude (mV)  390 335 315 285 265 235 215 185 165 135 115  85  65  35  15
* part              1   2   3   4   1   2   3   4   1   2   3   4   1   2   3
.func pick(p, whole, one, two, three, four) {p == 0 ? whole : p == 1 ? one : p == 2 ? two : p == 3 ? three : four}

* judged conversions a part: 30, 8, 8, 8, 6
.csparam nwarm=1
.csparam nconv={1 + pick(part, 30, 8, 8, 8, 6)}

* magnitude of each slot's pair (V); slots past a part's end are never converted
.param m1 = {pick(part, 0.390, 0.390, 0.335, 0.315, 0.285)}
.param m2 = {pick(part, 0.335, 0.265, 0.235, 0.215, 0.185)}
.param m3 = {pick(part, 0.315, 0.165, 0.135, 0.115, 0.085)}
.param m4 = {pick(part, 0.285, 0.065, 0.035, 0.015, 0.085)}
.param m5 = {pick(part, 0.265, 0.065, 0.035, 0.015, 0.085)}
.param m6 = {pick(part, 0.235, 0.065, 0.035, 0.015, 0.085)}
.param m7 = {pick(part, 0.215, 0.065, 0.035, 0.015, 0.085)}
.param m8 = {pick(part, 0.185, 0.065, 0.035, 0.015, 0.085)}
.param m9 = {pick(part, 0.165, 0.065, 0.035, 0.015, 0.085)}
.param m10 = {pick(part, 0.135, 0.065, 0.035, 0.015, 0.085)}
.param m11 = {pick(part, 0.115, 0.065, 0.035, 0.015, 0.085)}
.param m12 = {pick(part, 0.085, 0.065, 0.035, 0.015, 0.085)}
.param m13 = {pick(part, 0.065, 0.065, 0.035, 0.015, 0.085)}
.param m14 = {pick(part, 0.035, 0.065, 0.035, 0.015, 0.085)}
.param m15 = {pick(part, 0.015, 0.065, 0.035, 0.015, 0.085)}

* each conversion's input is held from 2 ns after the clock's rise (phi1 starts) for one period;
* the warm-up conversion sits at -m1, so the first judged one comes from the far code
vinp_s vinp_src 0 pwl(
+ 0 {vcm-m1/2} 112n {vcm-m1/2}
+ 113n {vcm+m1/2} 212n {vcm+m1/2} 213n {vcm-m1/2} 312n {vcm-m1/2}
+ 313n {vcm+m2/2} 412n {vcm+m2/2} 413n {vcm-m2/2} 512n {vcm-m2/2}
+ 513n {vcm+m3/2} 612n {vcm+m3/2} 613n {vcm-m3/2} 712n {vcm-m3/2}
+ 713n {vcm+m4/2} 812n {vcm+m4/2} 813n {vcm-m4/2} 912n {vcm-m4/2}
+ 913n {vcm+m5/2} 1012n {vcm+m5/2} 1013n {vcm-m5/2} 1112n {vcm-m5/2}
+ 1113n {vcm+m6/2} 1212n {vcm+m6/2} 1213n {vcm-m6/2} 1312n {vcm-m6/2}
+ 1313n {vcm+m7/2} 1412n {vcm+m7/2} 1413n {vcm-m7/2} 1512n {vcm-m7/2}
+ 1513n {vcm+m8/2} 1612n {vcm+m8/2} 1613n {vcm-m8/2} 1712n {vcm-m8/2}
+ 1713n {vcm+m9/2} 1812n {vcm+m9/2} 1813n {vcm-m9/2} 1912n {vcm-m9/2}
+ 1913n {vcm+m10/2} 2012n {vcm+m10/2} 2013n {vcm-m10/2} 2112n {vcm-m10/2}
+ 2113n {vcm+m11/2} 2212n {vcm+m11/2} 2213n {vcm-m11/2} 2312n {vcm-m11/2}
+ 2313n {vcm+m12/2} 2412n {vcm+m12/2} 2413n {vcm-m12/2} 2512n {vcm-m12/2}
+ 2513n {vcm+m13/2} 2612n {vcm+m13/2} 2613n {vcm-m13/2} 2712n {vcm-m13/2}
+ 2713n {vcm+m14/2} 2812n {vcm+m14/2} 2813n {vcm-m14/2} 2912n {vcm-m14/2}
+ 2913n {vcm+m15/2} 3012n {vcm+m15/2} 3013n {vcm-m15/2}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vcm+m1/2} 112n {vcm+m1/2}
+ 113n {vcm-m1/2} 212n {vcm-m1/2} 213n {vcm+m1/2} 312n {vcm+m1/2}
+ 313n {vcm-m2/2} 412n {vcm-m2/2} 413n {vcm+m2/2} 512n {vcm+m2/2}
+ 513n {vcm-m3/2} 612n {vcm-m3/2} 613n {vcm+m3/2} 712n {vcm+m3/2}
+ 713n {vcm-m4/2} 812n {vcm-m4/2} 813n {vcm+m4/2} 912n {vcm+m4/2}
+ 913n {vcm-m5/2} 1012n {vcm-m5/2} 1013n {vcm+m5/2} 1112n {vcm+m5/2}
+ 1113n {vcm-m6/2} 1212n {vcm-m6/2} 1213n {vcm+m6/2} 1312n {vcm+m6/2}
+ 1313n {vcm-m7/2} 1412n {vcm-m7/2} 1413n {vcm+m7/2} 1512n {vcm+m7/2}
+ 1513n {vcm-m8/2} 1612n {vcm-m8/2} 1613n {vcm+m8/2} 1712n {vcm+m8/2}
+ 1713n {vcm-m9/2} 1812n {vcm-m9/2} 1813n {vcm+m9/2} 1912n {vcm+m9/2}
+ 1913n {vcm-m10/2} 2012n {vcm-m10/2} 2013n {vcm+m10/2} 2112n {vcm+m10/2}
+ 2113n {vcm-m11/2} 2212n {vcm-m11/2} 2213n {vcm+m11/2} 2312n {vcm+m11/2}
+ 2313n {vcm-m12/2} 2412n {vcm-m12/2} 2413n {vcm+m12/2} 2512n {vcm+m12/2}
+ 2513n {vcm-m13/2} 2612n {vcm-m13/2} 2613n {vcm+m13/2} 2712n {vcm+m13/2}
+ 2713n {vcm-m14/2} 2812n {vcm-m14/2} 2813n {vcm+m14/2} 2912n {vcm+m14/2}
+ 2913n {vcm-m15/2} 3012n {vcm-m15/2} 3013n {vcm+m15/2}
+ )

.include $ROOT/benches/stage_harness.sp
.end
