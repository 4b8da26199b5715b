* calibration_stage: the whole stage with the trims that the calibration found

* The run's folder holds calibration_harness.sp: the stage's bench harness with its trim pins tied
* to the codes that the engine found in benches/calibration.sp, and its cal pins low.

* one warm-up conversion, then four judged ones
.csparam nwarm=1
.csparam nconv=5

* each conversion's input is held from 2 ns after the clock's rise (phi1 starts) for one period:
* warm-up -390 mV, then +335 -185 +85 -15 mV, 10 mV beside a threshold each
.func vp(x) {vcm + x/2}
.func vn(x) {vcm - x/2}
vinp_s vinp_src 0 pwl(
+ 0 {vp(-0.39)} 112n {vp(-0.39)}
+ 113n {vp(0.335)} 212n {vp(0.335)} 213n {vp(-0.185)} 312n {vp(-0.185)}
+ 313n {vp(0.085)} 412n {vp(0.085)} 413n {vp(-0.015)}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vn(-0.39)} 112n {vn(-0.39)}
+ 113n {vn(0.335)} 212n {vn(0.335)} 213n {vn(-0.185)} 312n {vn(-0.185)}
+ 313n {vn(0.085)} 412n {vn(0.085)} 413n {vn(-0.015)}
+ )

.include calibration_harness.sp
.end
