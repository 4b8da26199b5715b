* agree: whole stage beside every code transition

* Each point sits 10 mV from one of the 14 transitions, (2k - 15) vref / 16, on either side:
* 28 points, 7 a part. Each part alternates signs from the far end down, so every conversion
* follows one of the other sign (DR4), and spans the codes of both signs.
* part 1: +335 -285 +235 -185 +135  -85  +35 mV
* part 2: -335 +285 -235 +185 -135  +85  -35
* part 3: +315 -265 +215 -165 +115  -65  +15
* part 4: -315 +265 -215 +165 -115  +65  -15
* part 0 runs all 28 from the far ends inwards: +335 -335 +315 -315 ... +15 -15
.func pick(p, whole, one, two, three, four) {p == 0 ? whole : p == 1 ? one : p == 2 ? two : p == 3 ? three : four}

* judged conversions a part: 28 whole, 7 in each part
.csparam nwarm=1
.csparam nconv={1 + pick(part, 28, 7, 7, 7, 7)}

* differential input of each slot (V); slots past a part's end are never converted
.param s1 = {pick(part, +0.335, +0.335, -0.335, +0.315, -0.315)}
.param s2 = {pick(part, -0.335, -0.285, +0.285, -0.265, +0.265)}
.param s3 = {pick(part, +0.315, +0.235, -0.235, +0.215, -0.215)}
.param s4 = {pick(part, -0.315, -0.185, +0.185, -0.165, +0.165)}
.param s5 = {pick(part, +0.285, +0.135, -0.135, +0.115, -0.115)}
.param s6 = {pick(part, -0.285, -0.085, +0.085, -0.065, +0.065)}
.param s7 = {pick(part, +0.265, +0.035, -0.035, +0.015, -0.015)}
.param s8 = {pick(part, -0.265, +0.035, -0.035, +0.015, -0.015)}
.param s9 = {pick(part, +0.235, +0.035, -0.035, +0.015, -0.015)}
.param s10 = {pick(part, -0.235, +0.035, -0.035, +0.015, -0.015)}
.param s11 = {pick(part, +0.215, +0.035, -0.035, +0.015, -0.015)}
.param s12 = {pick(part, -0.215, +0.035, -0.035, +0.015, -0.015)}
.param s13 = {pick(part, +0.185, +0.035, -0.035, +0.015, -0.015)}
.param s14 = {pick(part, -0.185, +0.035, -0.035, +0.015, -0.015)}
.param s15 = {pick(part, +0.165, +0.035, -0.035, +0.015, -0.015)}
.param s16 = {pick(part, -0.165, +0.035, -0.035, +0.015, -0.015)}
.param s17 = {pick(part, +0.135, +0.035, -0.035, +0.015, -0.015)}
.param s18 = {pick(part, -0.135, +0.035, -0.035, +0.015, -0.015)}
.param s19 = {pick(part, +0.115, +0.035, -0.035, +0.015, -0.015)}
.param s20 = {pick(part, -0.115, +0.035, -0.035, +0.015, -0.015)}
.param s21 = {pick(part, +0.085, +0.035, -0.035, +0.015, -0.015)}
.param s22 = {pick(part, -0.085, +0.035, -0.035, +0.015, -0.015)}
.param s23 = {pick(part, +0.065, +0.035, -0.035, +0.015, -0.015)}
.param s24 = {pick(part, -0.065, +0.035, -0.035, +0.015, -0.015)}
.param s25 = {pick(part, +0.035, +0.035, -0.035, +0.015, -0.015)}
.param s26 = {pick(part, -0.035, +0.035, -0.035, +0.015, -0.015)}
.param s27 = {pick(part, +0.015, +0.035, -0.035, +0.015, -0.015)}
.param s28 = {pick(part, -0.015, +0.035, -0.035, +0.015, -0.015)}

* the warm-up conversion sits at the first point's opposite, so the first judged one comes from the far code
.param s0 = {-s1}

* each conversion's input is held from 2 ns after the clock's rise (phi1 starts) for one period
vinp_s vinp_src 0 pwl(
+ 0 {vcm+s0/2} 112n {vcm+s0/2}
+ 113n {vcm+s1/2} 212n {vcm+s1/2}
+ 213n {vcm+s2/2} 312n {vcm+s2/2}
+ 313n {vcm+s3/2} 412n {vcm+s3/2}
+ 413n {vcm+s4/2} 512n {vcm+s4/2}
+ 513n {vcm+s5/2} 612n {vcm+s5/2}
+ 613n {vcm+s6/2} 712n {vcm+s6/2}
+ 713n {vcm+s7/2} 812n {vcm+s7/2}
+ 813n {vcm+s8/2} 912n {vcm+s8/2}
+ 913n {vcm+s9/2} 1012n {vcm+s9/2}
+ 1013n {vcm+s10/2} 1112n {vcm+s10/2}
+ 1113n {vcm+s11/2} 1212n {vcm+s11/2}
+ 1213n {vcm+s12/2} 1312n {vcm+s12/2}
+ 1313n {vcm+s13/2} 1412n {vcm+s13/2}
+ 1413n {vcm+s14/2} 1512n {vcm+s14/2}
+ 1513n {vcm+s15/2} 1612n {vcm+s15/2}
+ 1613n {vcm+s16/2} 1712n {vcm+s16/2}
+ 1713n {vcm+s17/2} 1812n {vcm+s17/2}
+ 1813n {vcm+s18/2} 1912n {vcm+s18/2}
+ 1913n {vcm+s19/2} 2012n {vcm+s19/2}
+ 2013n {vcm+s20/2} 2112n {vcm+s20/2}
+ 2113n {vcm+s21/2} 2212n {vcm+s21/2}
+ 2213n {vcm+s22/2} 2312n {vcm+s22/2}
+ 2313n {vcm+s23/2} 2412n {vcm+s23/2}
+ 2413n {vcm+s24/2} 2512n {vcm+s24/2}
+ 2513n {vcm+s25/2} 2612n {vcm+s25/2}
+ 2613n {vcm+s26/2} 2712n {vcm+s26/2}
+ 2713n {vcm+s27/2} 2812n {vcm+s27/2}
+ 2813n {vcm+s28/2} 2912n {vcm+s28/2}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vcm-s0/2} 112n {vcm-s0/2}
+ 113n {vcm-s1/2} 212n {vcm-s1/2}
+ 213n {vcm-s2/2} 312n {vcm-s2/2}
+ 313n {vcm-s3/2} 412n {vcm-s3/2}
+ 413n {vcm-s4/2} 512n {vcm-s4/2}
+ 513n {vcm-s5/2} 612n {vcm-s5/2}
+ 613n {vcm-s6/2} 712n {vcm-s6/2}
+ 713n {vcm-s7/2} 812n {vcm-s7/2}
+ 813n {vcm-s8/2} 912n {vcm-s8/2}
+ 913n {vcm-s9/2} 1012n {vcm-s9/2}
+ 1013n {vcm-s10/2} 1112n {vcm-s10/2}
+ 1113n {vcm-s11/2} 1212n {vcm-s11/2}
+ 1213n {vcm-s12/2} 1312n {vcm-s12/2}
+ 1313n {vcm-s13/2} 1412n {vcm-s13/2}
+ 1413n {vcm-s14/2} 1512n {vcm-s14/2}
+ 1513n {vcm-s15/2} 1612n {vcm-s15/2}
+ 1613n {vcm-s16/2} 1712n {vcm-s16/2}
+ 1713n {vcm-s17/2} 1812n {vcm-s17/2}
+ 1813n {vcm-s18/2} 1912n {vcm-s18/2}
+ 1913n {vcm-s19/2} 2012n {vcm-s19/2}
+ 2013n {vcm-s20/2} 2112n {vcm-s20/2}
+ 2113n {vcm-s21/2} 2212n {vcm-s21/2}
+ 2213n {vcm-s22/2} 2312n {vcm-s22/2}
+ 2313n {vcm-s23/2} 2412n {vcm-s23/2}
+ 2413n {vcm-s24/2} 2512n {vcm-s24/2}
+ 2513n {vcm-s25/2} 2612n {vcm-s25/2}
+ 2613n {vcm-s26/2} 2712n {vcm-s26/2}
+ 2713n {vcm-s27/2} 2812n {vcm-s27/2}
+ 2813n {vcm-s28/2} 2912n {vcm-s28/2}
+ )

.include $ROOT/benches/stage_harness.sp
.end
