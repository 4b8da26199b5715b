* agree_static: whole stage inside one code of each sign

* The static terms of the model: four conversions 10 mV either side of the middle of code
* 11 (D = +4, 0.2 V) and of code 3 (D = -4, -0.2 V), residues near +-80 mV, at least 13 mV from
* any transition. The whole stage gives the charge injection of every switch, the array's
* parasitics, the OTA's finite gain and the reference drop at its pins, and the comparators'
* kickback as it falls in a conversion; it leaves out how these vary with D inside one sign.
* order: -0.19 V (warm-up), +0.21, -0.21, +0.19, -0.19
.csparam nwarm=1
.csparam nconv=5

* differential input of each slot (V)
.param s0 = -0.19
.param s1 = 0.21
.param s2 = -0.21
.param s3 = 0.19
.param s4 = -0.19

* each conversion's input is held from 2 ns after the clock's rise (phi1 starts) for one period
vinp_s vinp_src 0 pwl(
+ 0 {vcm+s0/2} 112n {vcm+s0/2}
+ 113n {vcm+s1/2} 212n {vcm+s1/2}
+ 213n {vcm+s2/2} 312n {vcm+s2/2}
+ 313n {vcm+s3/2} 412n {vcm+s3/2}
+ 413n {vcm+s4/2} 512n {vcm+s4/2}
+ )
vinn_s vinn_src 0 pwl(
+ 0 {vcm-s0/2} 112n {vcm-s0/2}
+ 113n {vcm-s1/2} 212n {vcm-s1/2}
+ 213n {vcm-s2/2} 312n {vcm-s2/2}
+ 313n {vcm-s3/2} 412n {vcm-s3/2}
+ 413n {vcm-s4/2} 512n {vcm-s4/2}
+ )

.include $ROOT/benches/stage_harness.sp
.end
