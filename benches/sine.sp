* sine: whole stage converting a -1 dBFS sine near Nyquist

* 7/16 of the clock, 16 judged conversions after 3 warm-up ones
.csparam nconv=19
.csparam nwarm=3
.param fin={7 * fclk / 16}
.param amp={0.5 * 0.8 * pwr(10, -1/20) / 2}

vinp_s vinp_src 0 sin({vcm} {amp} {fin} 0 0 30)
vinn_s vinn_src 0 sin({vcm} {-amp} {fin} 0 0 30)

.include $ROOT/benches/stage_harness.sp
.end
