* sine: whole stage converting a -1 dBFS sine near Nyquist

* Each conversion steps the sine by 167 degrees, 13 short of 180, so consecutive samples nearly
* alternate in sign while their phases modulo 180 walk back 13 degrees a conversion. Part 1 starts
* 2.5 degrees after a rising zero crossing: its first sample is code 7 and the next, on the falling
* side, code 8, each about 10 mV inside its code, and its last two sit near the peaks, codes 0 and
* 14. Part 2 continues 8 conversions on.
.csparam nwarm=1
.csparam nconv={part == 0 ? 17 : 9}
.param cycles=167
.param dbfs=-1
.param start=2.5
* first judged sampling instant: clk falls at 160 ns, phi1e reaches mid-rail 0.3 ns later at tt
.param tjudged=160.3n
.param fin={cycles * fclk / 360}
.param amp={0.8 * pwr(10, dbfs / 20) / 4}
.param phase={start + 8 * cycles * (part == 2) - 360 * fin * tjudged}
.csparam finc={fin}
.csparam ampc={2 * amp}

vinp_s vinp_src 0 sin({vcm} {amp} {fin} 0 0 {phase})
vinn_s vinn_src 0 sin({vcm} {-amp} {fin} 0 0 {phase})

* save the sources, the array's plates, and each comparator's held gates (signal and reference) and sampler clock
.save v(vinp_src) v(vinn_src) v(xdut.xmdac.topp) v(xdut.xmdac.topn)
+ v(xdut.xmdac.botp1) v(xdut.xmdac.botp2) v(xdut.xmdac.botp3) v(xdut.xmdac.botp4)
+ v(xdut.xmdac.botp5) v(xdut.xmdac.botp6) v(xdut.xmdac.botp7) v(xdut.xmdac.botp8)
+ v(xdut.xmdac.botn1) v(xdut.xmdac.botn2) v(xdut.xmdac.botn3) v(xdut.xmdac.botn4)
+ v(xdut.xmdac.botn5) v(xdut.xmdac.botn6) v(xdut.xmdac.botn7) v(xdut.xmdac.botn8)
.save v(xdut.xcmp1.gp) v(xdut.xcmp1.gn) v(xdut.xcmp1.hp) v(xdut.xcmp1.hn) v(xdut.xcmp1.ckb) v(xdut.xcmp2.gp) v(xdut.xcmp2.gn) v(xdut.xcmp2.hp) v(xdut.xcmp2.hn) v(xdut.xcmp2.ckb)
+ v(xdut.xcmp3.gp) v(xdut.xcmp3.gn) v(xdut.xcmp3.hp) v(xdut.xcmp3.hn) v(xdut.xcmp3.ckb) v(xdut.xcmp4.gp) v(xdut.xcmp4.gn) v(xdut.xcmp4.hp) v(xdut.xcmp4.hn) v(xdut.xcmp4.ckb)
+ v(xdut.xcmp5.gp) v(xdut.xcmp5.gn) v(xdut.xcmp5.hp) v(xdut.xcmp5.hn) v(xdut.xcmp5.ckb) v(xdut.xcmp6.gp) v(xdut.xcmp6.gn) v(xdut.xcmp6.hp) v(xdut.xcmp6.hn) v(xdut.xcmp6.ckb)
+ v(xdut.xcmp7.gp) v(xdut.xcmp7.gn) v(xdut.xcmp7.hp) v(xdut.xcmp7.hn) v(xdut.xcmp7.ckb) v(xdut.xcmp8.gp) v(xdut.xcmp8.gn) v(xdut.xcmp8.hp) v(xdut.xcmp8.hn) v(xdut.xcmp8.ckb)
+ v(xdut.xcmp9.gp) v(xdut.xcmp9.gn) v(xdut.xcmp9.hp) v(xdut.xcmp9.hn) v(xdut.xcmp9.ckb) v(xdut.xcmp10.gp) v(xdut.xcmp10.gn) v(xdut.xcmp10.hp) v(xdut.xcmp10.hn) v(xdut.xcmp10.ckb)
+ v(xdut.xcmp11.gp) v(xdut.xcmp11.gn) v(xdut.xcmp11.hp) v(xdut.xcmp11.hn) v(xdut.xcmp11.ckb) v(xdut.xcmp12.gp) v(xdut.xcmp12.gn) v(xdut.xcmp12.hp) v(xdut.xcmp12.hn) v(xdut.xcmp12.ckb)
+ v(xdut.xcmp13.gp) v(xdut.xcmp13.gn) v(xdut.xcmp13.hp) v(xdut.xcmp13.hn) v(xdut.xcmp13.ckb) v(xdut.xcmp14.gp) v(xdut.xcmp14.gn) v(xdut.xcmp14.hp) v(xdut.xcmp14.hn) v(xdut.xcmp14.ckb)

.include $ROOT/benches/stage_harness.sp

.control
* write them for mbark.sine, with the input's frequency and differential amplitude
wrdata sine_nodes.txt v(vinp_src) v(vinn_src) v(xdut.xmdac.topp) v(xdut.xmdac.topn)
+ v(xdut.xmdac.botp1) v(xdut.xmdac.botp2) v(xdut.xmdac.botp3) v(xdut.xmdac.botp4)
+ v(xdut.xmdac.botp5) v(xdut.xmdac.botp6) v(xdut.xmdac.botp7) v(xdut.xmdac.botp8)
+ v(xdut.xmdac.botn1) v(xdut.xmdac.botn2) v(xdut.xmdac.botn3) v(xdut.xmdac.botn4)
+ v(xdut.xmdac.botn5) v(xdut.xmdac.botn6) v(xdut.xmdac.botn7) v(xdut.xmdac.botn8)
+ v(xdut.xcmp1.gp) v(xdut.xcmp1.gn) v(xdut.xcmp1.hp) v(xdut.xcmp1.hn) v(xdut.xcmp1.ckb) v(xdut.xcmp2.gp) v(xdut.xcmp2.gn) v(xdut.xcmp2.hp) v(xdut.xcmp2.hn) v(xdut.xcmp2.ckb)
+ v(xdut.xcmp3.gp) v(xdut.xcmp3.gn) v(xdut.xcmp3.hp) v(xdut.xcmp3.hn) v(xdut.xcmp3.ckb) v(xdut.xcmp4.gp) v(xdut.xcmp4.gn) v(xdut.xcmp4.hp) v(xdut.xcmp4.hn) v(xdut.xcmp4.ckb)
+ v(xdut.xcmp5.gp) v(xdut.xcmp5.gn) v(xdut.xcmp5.hp) v(xdut.xcmp5.hn) v(xdut.xcmp5.ckb) v(xdut.xcmp6.gp) v(xdut.xcmp6.gn) v(xdut.xcmp6.hp) v(xdut.xcmp6.hn) v(xdut.xcmp6.ckb)
+ v(xdut.xcmp7.gp) v(xdut.xcmp7.gn) v(xdut.xcmp7.hp) v(xdut.xcmp7.hn) v(xdut.xcmp7.ckb) v(xdut.xcmp8.gp) v(xdut.xcmp8.gn) v(xdut.xcmp8.hp) v(xdut.xcmp8.hn) v(xdut.xcmp8.ckb)
+ v(xdut.xcmp9.gp) v(xdut.xcmp9.gn) v(xdut.xcmp9.hp) v(xdut.xcmp9.hn) v(xdut.xcmp9.ckb) v(xdut.xcmp10.gp) v(xdut.xcmp10.gn) v(xdut.xcmp10.hp) v(xdut.xcmp10.hn) v(xdut.xcmp10.ckb)
+ v(xdut.xcmp11.gp) v(xdut.xcmp11.gn) v(xdut.xcmp11.hp) v(xdut.xcmp11.hn) v(xdut.xcmp11.ckb) v(xdut.xcmp12.gp) v(xdut.xcmp12.gn) v(xdut.xcmp12.hp) v(xdut.xcmp12.hn) v(xdut.xcmp12.ckb)
+ v(xdut.xcmp13.gp) v(xdut.xcmp13.gn) v(xdut.xcmp13.hp) v(xdut.xcmp13.hn) v(xdut.xcmp13.ckb) v(xdut.xcmp14.gp) v(xdut.xcmp14.gn) v(xdut.xcmp14.hp) v(xdut.xcmp14.hn) v(xdut.xcmp14.ckb)
echo "sine_input $&finc $&ampc"
.endc
.end
