* residue: MDAC residue beside every code transition, alternating ends

* inputs (differential, V), one a conversion: 3 warm-up, then
* +0.390 -0.390 +0.335 -0.335 +0.315 -0.315 +0.285 -0.285 +0.265 -0.265
* +0.235 -0.235 +0.215 -0.215 +0.185 -0.185 +0.165 -0.165 +0.135 -0.135
* +0.115 -0.115 +0.085 -0.085 +0.065 -0.065 +0.035 -0.035 +0.015 -0.015
.csparam nconv=33
.csparam nwarm=3

vinp_s vinp_src 0 pwl(
+ 0 {vcm+0.0000} 112.0n {vcm+0.0000} 113.0n {vcm+0.1000} 212.0n {vcm+0.1000}
+ 213.0n {vcm-0.1000} 312.0n {vcm-0.1000} 313.0n {vcm+0.1950} 412.0n {vcm+0.1950}
+ 413.0n {vcm-0.1950} 512.0n {vcm-0.1950} 513.0n {vcm+0.1675} 612.0n {vcm+0.1675}
+ 613.0n {vcm-0.1675} 712.0n {vcm-0.1675} 713.0n {vcm+0.1575} 812.0n {vcm+0.1575}
+ 813.0n {vcm-0.1575} 912.0n {vcm-0.1575} 913.0n {vcm+0.1425} 1012.0n {vcm+0.1425}
+ 1013.0n {vcm-0.1425} 1112.0n {vcm-0.1425} 1113.0n {vcm+0.1325} 1212.0n {vcm+0.1325}
+ 1213.0n {vcm-0.1325} 1312.0n {vcm-0.1325} 1313.0n {vcm+0.1175} 1412.0n {vcm+0.1175}
+ 1413.0n {vcm-0.1175} 1512.0n {vcm-0.1175} 1513.0n {vcm+0.1075} 1612.0n {vcm+0.1075}
+ 1613.0n {vcm-0.1075} 1712.0n {vcm-0.1075} 1713.0n {vcm+0.0925} 1812.0n {vcm+0.0925}
+ 1813.0n {vcm-0.0925} 1912.0n {vcm-0.0925} 1913.0n {vcm+0.0825} 2012.0n {vcm+0.0825}
+ 2013.0n {vcm-0.0825} 2112.0n {vcm-0.0825} 2113.0n {vcm+0.0675} 2212.0n {vcm+0.0675}
+ 2213.0n {vcm-0.0675} 2312.0n {vcm-0.0675} 2313.0n {vcm+0.0575} 2412.0n {vcm+0.0575}
+ 2413.0n {vcm-0.0575} 2512.0n {vcm-0.0575} 2513.0n {vcm+0.0425} 2612.0n {vcm+0.0425}
+ 2613.0n {vcm-0.0425} 2712.0n {vcm-0.0425} 2713.0n {vcm+0.0325} 2812.0n {vcm+0.0325}
+ 2813.0n {vcm-0.0325} 2912.0n {vcm-0.0325} 2913.0n {vcm+0.0175} 3012.0n {vcm+0.0175}
+ 3013.0n {vcm-0.0175} 3112.0n {vcm-0.0175} 3113.0n {vcm+0.0075} 3212.0n {vcm+0.0075}
+ 3213.0n {vcm-0.0075}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vcm-0.0000} 112.0n {vcm-0.0000} 113.0n {vcm-0.1000} 212.0n {vcm-0.1000}
+ 213.0n {vcm+0.1000} 312.0n {vcm+0.1000} 313.0n {vcm-0.1950} 412.0n {vcm-0.1950}
+ 413.0n {vcm+0.1950} 512.0n {vcm+0.1950} 513.0n {vcm-0.1675} 612.0n {vcm-0.1675}
+ 613.0n {vcm+0.1675} 712.0n {vcm+0.1675} 713.0n {vcm-0.1575} 812.0n {vcm-0.1575}
+ 813.0n {vcm+0.1575} 912.0n {vcm+0.1575} 913.0n {vcm-0.1425} 1012.0n {vcm-0.1425}
+ 1013.0n {vcm+0.1425} 1112.0n {vcm+0.1425} 1113.0n {vcm-0.1325} 1212.0n {vcm-0.1325}
+ 1213.0n {vcm+0.1325} 1312.0n {vcm+0.1325} 1313.0n {vcm-0.1175} 1412.0n {vcm-0.1175}
+ 1413.0n {vcm+0.1175} 1512.0n {vcm+0.1175} 1513.0n {vcm-0.1075} 1612.0n {vcm-0.1075}
+ 1613.0n {vcm+0.1075} 1712.0n {vcm+0.1075} 1713.0n {vcm-0.0925} 1812.0n {vcm-0.0925}
+ 1813.0n {vcm+0.0925} 1912.0n {vcm+0.0925} 1913.0n {vcm-0.0825} 2012.0n {vcm-0.0825}
+ 2013.0n {vcm+0.0825} 2112.0n {vcm+0.0825} 2113.0n {vcm-0.0675} 2212.0n {vcm-0.0675}
+ 2213.0n {vcm+0.0675} 2312.0n {vcm+0.0675} 2313.0n {vcm-0.0575} 2412.0n {vcm-0.0575}
+ 2413.0n {vcm+0.0575} 2512.0n {vcm+0.0575} 2513.0n {vcm-0.0425} 2612.0n {vcm-0.0425}
+ 2613.0n {vcm+0.0425} 2712.0n {vcm+0.0425} 2713.0n {vcm-0.0325} 2812.0n {vcm-0.0325}
+ 2813.0n {vcm+0.0325} 2912.0n {vcm+0.0325} 2913.0n {vcm-0.0175} 3012.0n {vcm-0.0175}
+ 3013.0n {vcm+0.0175} 3112.0n {vcm+0.0175} 3113.0n {vcm-0.0075} 3212.0n {vcm-0.0075}
+ 3213.0n {vcm+0.0075}
+ )

.include $ROOT/benches/stage_harness.sp
.end
