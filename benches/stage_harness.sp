* stage_harness: the whole stage in its bench

* save the nodes the measurement reads
.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(phi2e) v(xdut.phi1e)
+ v(code0) v(code1) v(code2) v(code3)
+ v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
+ v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14)
+ i(vsup) i(vrefp_s) i(vrefn_s) i(vcm_s)
+ v(xdut.phi2) v(xdut.fb1) v(xdut.fb2) v(xdut.fb3) v(xdut.fb4) v(xdut.fb5) v(xdut.fb6) v(xdut.fb7) v(xdut.fb8)
+ v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6) v(xdut.selp7) v(xdut.selp8)
+ v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6) v(xdut.seln7) v(xdut.seln8)
+ v(xdut.selcm1) v(xdut.selcm2) v(xdut.selcm3) v(xdut.selcm4) v(xdut.selcm5) v(xdut.selcm6) v(xdut.selcm7) v(xdut.selcm8)

.include $ROOT/circuit/mdac.sp
.include $ROOT/circuit/mbark_stage.sp
.include $ROOT/build/mcs_decoder.sp

.csparam vddc={vdd}

* 1 Tohm from every node to ground: the operating point needs a DC path at the switched-capacitor
* nodes (CMFB sense, sampled comparator inputs); it leaks 0.3 pA from the summing node, 12 uV in a hold
.option rshunt=1e12
* KLU: about 30 % less time a conversion than Sparse (doc/failures.md). The decks have no .noise,
* which KLU breaks.
.option klu
.csparam fclkc={fclk}
.csparam vcmc={vcm}
.csparam vrefc={vref}

* supply and reference through their real impedances
* the supply net is not called vdd: ngspice reads a net of a parameter's name on the stage's
* long instance line as that parameter, and leaves the stage unpowered
vsup vsup_src 0 {vdd}
rsup vsup_src supply 0.5
vrefp_s vrefp_src 0 {vcm + vref/2}
rrefp vrefp_src vrefp 25
vrefn_s vrefn_src 0 {vcm - vref/2}
rrefn vrefn_src vrefn 25
vcm_s vcm_src 0 {vcm}
rcm vcm_src vcm 25

* clock: 10 MHz, high = sampling phase, 100 ps edges, 50 ohm; it starts high, so at the operating
* point the top plates are held at vcmi, and its first rise after that is at 10 ns
vclk clk_src 0 pulse({vdd} 0 60n 100p 100p {0.5/fclk - 100p} {1/fclk})
rclk clk_src clk 50

* reset released before the first clock edge
vrst rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
rrst rst_src rst_n 50

* input through 50 ohm a side
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* stored CMFB charge at start-up: a settled Cs holds vcm - vbn, so ctrl = vbn + vocm - vcm. This
* source pulls ctrl there over the first 10 ns of the first phi1 and then lets go (a ramp from 5 to
* 10 ns), clamped as in the loop bench. It carries nothing in the operating point, which has no
* solution with the CMFB loop closed at ss_cold, nor after 10 ns.
bpreset 0 xdut.xmdac.xota.ctrl i = 1e-3 * max(0, min(1, min(time/1e-9, (10e-9 - time)/5e-9)))
+ * (max(0.1, min(0.8, v(xdut.xmdac.vbn) + (v(voutp) + v(voutn))/2 - v(vcm))) - v(xdut.xmdac.xota.ctrl))

* ladder taps at the operating point: at ss_cold the operating point fails without them
.nodeset v(xdut.t3)=0.4375 v(xdut.t5)=0.4625 v(xdut.t7)=0.4875 v(xdut.t9)=0.5125 v(xdut.t11)=0.5375
.nodeset v(xdut.t13)=0.5625 v(xdut.t15)=0.5875 v(xdut.t17)=0.6125 v(xdut.t19)=0.6375 v(xdut.t21)=0.6625
.nodeset v(xdut.t23)=0.6875 v(xdut.t25)=0.7125 v(xdut.t27)=0.7375 v(xdut.t29)=0.7625

* comparators' SR latches held at the operating point: each is bistable while ap and an are
* precharged. Which operating points converged at ss_cold (reltol 1e-4) changed with each small
* change here (doc/failures.md, C1); this set converged in every part at every corner.
.ic v(xdut.q1)=0 v(xdut.qb1)={vdd}
.ic v(xdut.q2)=0 v(xdut.qb2)={vdd}
.ic v(xdut.q3)=0 v(xdut.qb3)={vdd}
.ic v(xdut.q4)=0 v(xdut.qb4)={vdd}
.ic v(xdut.q5)=0 v(xdut.qb5)={vdd}
.ic v(xdut.q6)=0 v(xdut.qb6)={vdd}
.ic v(xdut.q7)=0 v(xdut.qb7)={vdd}
.ic v(xdut.q8)=0 v(xdut.qb8)={vdd}
.ic v(xdut.q9)=0 v(xdut.qb9)={vdd}
.ic v(xdut.q10)=0 v(xdut.qb10)={vdd}
.ic v(xdut.q11)=0 v(xdut.qb11)={vdd}
.ic v(xdut.q12)=0 v(xdut.qb12)={vdd}
.ic v(xdut.q13)=0 v(xdut.qb13)={vdd}
.ic v(xdut.q14)=0 v(xdut.qb14)={vdd}

* phase-1 state of the clocks at the operating point
.nodeset v(xdut.xmdac.phi1)={vdd} v(xdut.xmdac.phi1b)=0 v(xdut.phi1e)={vdd} v(xdut.xmdac.phi1eb)=0 v(xdut.phi2)=0
.nodeset v(xdut.xmdac.phi2b)={vdd} v(phi2e)=0 v(phi2eb)={vdd} v(xdut.cclk)=0

* the stage; the calibration engine is idle: trims at code 64 and cal pins low, tied to the rails
xdut vinp vinn vrefp vrefn vcm clk rst_n code0 code1 code2 code3 voutp voutn phi2e phi2eb
+ 0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply
+ 0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply
+ 0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply  0 0 0 0 0 0 supply
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ supply 0 mbark_stage

* next stage's sampling network: 4 Cu a side, bottom-plate sampled, opened by phi2e
vcmin_s vcmin_src 0 0.25
rcmin vcmin_src vcmin 25
xldp vcmin voutp ldtp ldbp phi2e phi2eb vcm supply 0 next_load
xldn vcmin voutn ldtn ldbn phi2e phi2eb vcm supply 0 next_load

.subckt next_load vtop vout top bot smp smpb vcm vdd vss
* top-plate switch opens first, on phi2e: the sampling instant of the next stage
xmt top smp vtop vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* bottom plate tracks the residue through a TG while phi2e is high
xmbn bot smp vout vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmbp bot smpb vout vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* in its own amplifying phase the next stage holds the bottom plates near vcm
xmcn bot smpb vcm vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcp bot smp vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xc1 top bot cap_cmim w=9u l=9u
xc2 top bot cap_cmim w=9u l=9u
xc3 top bot cap_cmim w=9u l=9u
xc4 top bot cap_cmim w=9u l=9u
.ends next_load

.control
* run the record
* Keep the largest step at 1 ns: at 5 ns the first step after a clock edge stopped with "timestep too
* small" in two of four parts at tt (reltol 1e-3, doc/failures.md).
let tperiod = 1/fclkc
let tstop = 10e-9 + (nconv + 0.2) * tperiod
tran 1n $&tstop

* measure supply and reference power over the judged conversions
let tfrom = 10e-9 + nwarm * tperiod
let tto = 10e-9 + nconv * tperiod
meas tran isup avg i(vsup) from=$&tfrom to=$&tto
meas tran irefp avg i(vrefp_s) from=$&tfrom to=$&tto
meas tran irefn avg i(vrefn_s) from=$&tfrom to=$&tto
meas tran icm avg i(vcm_s) from=$&tfrom to=$&tto
let psup = -vddc * isup
let pref = -((vcmc + vrefc/2) * irefp + (vcmc - vrefc/2) * irefn + vcmc * icm)
let pmw = 1000 * (psup + pref)
echo "power_mw = $&pmw"

* form the select word: bit k is select k above vdd/2, so phi2's feedthrough onto the select lines,
* which never crosses mid-rail, is not taken for a select change
let vth = vddc/2
let selword = 1 * (v(xdut.fb1) gt vth) + 2 * (v(xdut.fb2) gt vth) + 4 * (v(xdut.fb3) gt vth) + 8 * (v(xdut.fb4) gt vth)
let selword = selword + 16 * (v(xdut.fb5) gt vth) + 32 * (v(xdut.fb6) gt vth) + 64 * (v(xdut.fb7) gt vth) + 128 * (v(xdut.fb8) gt vth)
let selword = selword + 256 * (v(xdut.selp1) gt vth) + 512 * (v(xdut.selp2) gt vth) + 1024 * (v(xdut.selp3) gt vth) + 2048 * (v(xdut.selp4) gt vth)
let selword = selword + 4096 * (v(xdut.selp5) gt vth) + 8192 * (v(xdut.selp6) gt vth) + 16384 * (v(xdut.selp7) gt vth) + 32768 * (v(xdut.selp8) gt vth)
let selword = selword + 65536 * (v(xdut.seln1) gt vth) + 131072 * (v(xdut.seln2) gt vth) + 262144 * (v(xdut.seln3) gt vth) + 524288 * (v(xdut.seln4) gt vth)
let selword = selword + 1048576 * (v(xdut.seln5) gt vth) + 2097152 * (v(xdut.seln6) gt vth) + 4194304 * (v(xdut.seln7) gt vth) + 8388608 * (v(xdut.seln8) gt vth)
let selword = selword + 16777216 * (v(xdut.selcm1) gt vth) + 33554432 * (v(xdut.selcm2) gt vth) + 67108864 * (v(xdut.selcm3) gt vth) + 134217728 * (v(xdut.selcm4) gt vth)
let selword = selword + 268435456 * (v(xdut.selcm5) gt vth) + 536870912 * (v(xdut.selcm6) gt vth) + 1073741824 * (v(xdut.selcm7) gt vth) + 2147483648 * (v(xdut.selcm8) gt vth)

* write the waveforms for mbark.residue, and the simulator's cost
set wr_singlescale
set wr_vecnames
wrdata stage_wave.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(phi2e) v(xdut.phi1e)
+ v(code0) v(code1) v(code2) v(code3)
+ v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
+ v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14)
+ v(xdut.phi2) selword
echo "stage_wave $&nwarm $&nconv"
rusage all
.endc
