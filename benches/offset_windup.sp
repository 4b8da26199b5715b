* offset_windup: alternating staircase for an OTA with an input offset
* inputs (differential, V): 3 warm-up, then +0.390 -0.390 +0.335 -0.335 +0.285 -0.285
.csparam nconv=9
.csparam nwarm=3
vinp_s vinp_src 0 pwl(0 {vcm+0.0000} 112.0n {vcm+0.0000} 113.0n {vcm+0.1000} 212.0n {vcm+0.1000} 213.0n {vcm-0.1000} 312.0n {vcm-0.1000} 313.0n {vcm+0.1950} 412.0n {vcm+0.1950} 413.0n {vcm-0.1950} 512.0n {vcm-0.1950} 513.0n {vcm+0.1675} 612.0n {vcm+0.1675} 613.0n {vcm-0.1675} 712.0n {vcm-0.1675} 713.0n {vcm+0.1425} 812.0n {vcm+0.1425} 813.0n {vcm-0.1425})
vinn_s vinn_src 0 pwl(0 {vcm+0.0000} 112.0n {vcm-0.0000} 113.0n {vcm-0.1000} 212.0n {vcm-0.1000} 213.0n {vcm+0.1000} 312.0n {vcm+0.1000} 313.0n {vcm-0.1950} 412.0n {vcm-0.1950} 413.0n {vcm+0.1950} 512.0n {vcm+0.1950} 513.0n {vcm-0.1675} 612.0n {vcm-0.1675} 613.0n {vcm+0.1675} 712.0n {vcm+0.1675} 713.0n {vcm-0.1425} 812.0n {vcm-0.1425} 813.0n {vcm+0.1425})
.include $ROOT/benches/stage_harness.sp
.end
