* ladder: rppd threshold string for the flash comparators

.subckt ladder vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vss

* 32 equal segments, each its own line for mismatch
* w=2u l=1.65u: 250 ohm a segment, 8 kohm in all, 50 uA at 0.4 V; 2 um wide to match
xr1 vrefn t1 vss rppd w=2u l=1.65u
xr2 t1 t2 vss rppd w=2u l=1.65u
xr3 t2 t3 vss rppd w=2u l=1.65u
xr4 t3 t4 vss rppd w=2u l=1.65u
xr5 t4 t5 vss rppd w=2u l=1.65u
xr6 t5 t6 vss rppd w=2u l=1.65u
xr7 t6 t7 vss rppd w=2u l=1.65u
xr8 t7 t8 vss rppd w=2u l=1.65u
xr9 t8 t9 vss rppd w=2u l=1.65u
xr10 t9 t10 vss rppd w=2u l=1.65u
xr11 t10 t11 vss rppd w=2u l=1.65u
xr12 t11 t12 vss rppd w=2u l=1.65u
xr13 t12 t13 vss rppd w=2u l=1.65u
xr14 t13 t14 vss rppd w=2u l=1.65u
xr15 t14 t15 vss rppd w=2u l=1.65u
xr16 t15 t16 vss rppd w=2u l=1.65u
xr17 t16 t17 vss rppd w=2u l=1.65u
xr18 t17 t18 vss rppd w=2u l=1.65u
xr19 t18 t19 vss rppd w=2u l=1.65u
xr20 t19 t20 vss rppd w=2u l=1.65u
xr21 t20 t21 vss rppd w=2u l=1.65u
xr22 t21 t22 vss rppd w=2u l=1.65u
xr23 t22 t23 vss rppd w=2u l=1.65u
xr24 t23 t24 vss rppd w=2u l=1.65u
xr25 t24 t25 vss rppd w=2u l=1.65u
xr26 t25 t26 vss rppd w=2u l=1.65u
xr27 t26 t27 vss rppd w=2u l=1.65u
xr28 t27 t28 vss rppd w=2u l=1.65u
xr29 t28 t29 vss rppd w=2u l=1.65u
xr30 t29 t30 vss rppd w=2u l=1.65u
xr31 t30 t31 vss rppd w=2u l=1.65u
xr32 t31 vrefp vss rppd w=2u l=1.65u

* tap wires to two comparators each
xcw3 t3 vss cparasitic c=10f
xcw5 t5 vss cparasitic c=10f
xcw7 t7 vss cparasitic c=10f
xcw9 t9 vss cparasitic c=10f
xcw11 t11 vss cparasitic c=10f
xcw13 t13 vss cparasitic c=10f
xcw15 t15 vss cparasitic c=10f
xcw17 t17 vss cparasitic c=10f
xcw19 t19 vss cparasitic c=10f
xcw21 t21 vss cparasitic c=10f
xcw23 t23 vss cparasitic c=10f
xcw25 t25 vss cparasitic c=10f
xcw27 t27 vss cparasitic c=10f
xcw29 t29 vss cparasitic c=10f
.ends ladder
