* sine: whole stage converting a -1 dBFS sine near Nyquist

* 7/16 of the clock: 16 conversions meet 16 phases; part 2 starts the sine 8 periods on
.csparam nwarm=1
.csparam nconv={part == 0 ? 17 : 9}
.param fin={7 * fclk / 16}
.param amp={0.5 * 0.8 * pwr(10, -1/20) / 2}
.param phase={30 + (part == 2 ? 360 * 8 * 7 / 16 : 0)}

vinp_s vinp_src 0 sin({vcm} {amp} {fin} 0 0 {phase})
vinn_s vinn_src 0 sin({vcm} {-amp} {fin} 0 0 {phase})

.include $ROOT/benches/stage_harness.sp
.end
