* mdac_harness: the MDAC alone in its bench, the flash's decision forced

* save the nodes the measurement reads
.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(phi1e) v(phi2) v(phi2e)
+ v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8)
+ v(selp1) v(selp2) v(selp3) v(selp4) v(selp5) v(selp6) v(selp7) v(selp8)
+ v(seln1) v(seln2) v(seln3) v(seln4) v(seln5) v(seln6) v(seln7) v(seln8)
+ v(selcm1) v(selcm2) v(selcm3) v(selcm4) v(selcm5) v(selcm6) v(selcm7) v(selcm8)

* drain-source and saturation voltages of the OTA's output devices, under their names in the
* extracted OTA (build/layout/ota.spice): x5 and x4 the PMOS loads of outp and outn, x17 and x13 the
* NMOS cascodes. mbark.residue checks these roles against the run's netlist.
.save @n.xdut.xota.x5.nsg13_lv_pmos[vds] @n.xdut.xota.x5.nsg13_lv_pmos[vdss]
+ @n.xdut.xota.x4.nsg13_lv_pmos[vds] @n.xdut.xota.x4.nsg13_lv_pmos[vdss]
+ @n.xdut.xota.x17.nsg13_lv_nmos[vds] @n.xdut.xota.x17.nsg13_lv_nmos[vdss]
+ @n.xdut.xota.x13.nsg13_lv_nmos[vds] @n.xdut.xota.x13.nsg13_lv_nmos[vdss]

.include $ROOT/circuit/mdac.sp

.csparam vddc={vdd}

* 1 Tohm from every node to ground: the operating point needs a DC path at the switched-capacitor
* nodes (CMFB sense); it leaks 0.3 pA from the summing node, 12 uV in a hold
.option rshunt=1e12
* KLU: the decks have no .noise, which KLU breaks
.option klu
.csparam fclkc={fclk}

* supply and references through the stage's pin impedances
vsup vsup_src 0 {vdd}
rsup vsup_src supply 0.5
vrefp_s vrefp_src 0 {vcm + vref/2}
rrefp vrefp_src vrefp 25
vrefn_s vrefn_src 0 {vcm - vref/2}
rrefn vrefn_src vrefn 25
vcm_s vcm_src 0 {vcm}
rcm vcm_src vcm 25

* clock: 10 MHz, high = sampling phase, 100 ps edges, 50 ohm; it starts high, so at the operating
* point the top plates are held at vcmi, and it falls at 60 ns, 160 ns, ...
vclk clk_src 0 pulse({vdd} 0 60n 100p 100p {0.5/fclk - 100p} {1/fclk})
rclk clk_src clk 50

* input through 50 ohm a side
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* stored CMFB charge at start-up: a settled Cs holds vcm - vbn, so ctrl = vbn + vocm - vcm. This
* source pulls ctrl there over the first 10 ns of the first phi1 and then lets go (a ramp from 5 to
* 10 ns), clamped as in the loop bench. It carries nothing in the operating point, which has no
* solution with the CMFB loop closed at ss_cold, nor after 10 ns.
bpreset 0 xdut.xota.ctrl i = 1e-3 * max(0, min(1, min(time/1e-9, (10e-9 - time)/5e-9)))
+ * (max(0.1, min(0.8, v(xdut.vbn) + (v(voutp) + v(voutn))/2 - v(vcm))) - v(xdut.xota.ctrl))

* phase-1 state of the clocks at the operating point
.nodeset v(xdut.phi1)={vdd} v(xdut.phi1b)=0 v(phi1e)={vdd} v(xdut.phi1eb)=0 v(phi2)=0
.nodeset v(xdut.phi2b)={vdd} v(phi2e)=0 v(phi2eb)={vdd} v(cclk)=0

* the OTA at the operating point, before the CMFB preset: first-stage outputs shorted and near
* ground, outputs near 0.74 V. Without these hints KLU's operating point failed at ss_cold (gmin and
* source stepping, then the transient op); Sparse found the same point without them.
.nodeset v(xdut.xota.o1p)=0.06 v(xdut.xota.o1n)=0.06 v(voutp)=0.74 v(voutn)=0.74

* the MDAC
xdut vinp vinn vrefp vrefn vcm clk voutp voutn phi1e phi2 phi2e phi2eb cclk
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8
+ supply 0 mdac

* the flash's load on cclk: 14 comparator clocks (tail and four gates each) and the stage's wire
xlcclk cclk 0 cparasitic c=150f
xcw_cclk cclk 0 cparasitic c=60f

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
* small" in the whole-stage decks (doc/failures.md).
let tperiod = 1/fclkc
let tstop = 10e-9 + (nconv + 0.2) * tperiod
tran 1n $&tstop

* form the select word: bit k is select k above vdd/2
let vth = vddc/2
let selword = 1 * (v(fb1) gt vth) + 2 * (v(fb2) gt vth) + 4 * (v(fb3) gt vth) + 8 * (v(fb4) gt vth)
let selword = selword + 16 * (v(fb5) gt vth) + 32 * (v(fb6) gt vth) + 64 * (v(fb7) gt vth) + 128 * (v(fb8) gt vth)
let selword = selword + 256 * (v(selp1) gt vth) + 512 * (v(selp2) gt vth) + 1024 * (v(selp3) gt vth) + 2048 * (v(selp4) gt vth)
let selword = selword + 4096 * (v(selp5) gt vth) + 8192 * (v(selp6) gt vth) + 16384 * (v(selp7) gt vth) + 32768 * (v(selp8) gt vth)
let selword = selword + 65536 * (v(seln1) gt vth) + 131072 * (v(seln2) gt vth) + 262144 * (v(seln3) gt vth) + 524288 * (v(seln4) gt vth)
let selword = selword + 1048576 * (v(seln5) gt vth) + 2097152 * (v(seln6) gt vth) + 4194304 * (v(seln7) gt vth) + 8388608 * (v(seln8) gt vth)
let selword = selword + 16777216 * (v(selcm1) gt vth) + 33554432 * (v(selcm2) gt vth) + 67108864 * (v(selcm3) gt vth) + 134217728 * (v(selcm4) gt vth)
let selword = selword + 268435456 * (v(selcm5) gt vth) + 536870912 * (v(selcm6) gt vth) + 1073741824 * (v(selcm7) gt vth) + 2147483648 * (v(selcm8) gt vth)

* write the waveforms for mbark.residue, and the simulator's cost
set wr_singlescale
set wr_vecnames
wrdata mdac_wave.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(phi1e) v(phi2) v(phi2e) selword
+ @n.xdut.xota.x5.nsg13_lv_pmos[vds] @n.xdut.xota.x5.nsg13_lv_pmos[vdss]
+ @n.xdut.xota.x4.nsg13_lv_pmos[vds] @n.xdut.xota.x4.nsg13_lv_pmos[vdss]
+ @n.xdut.xota.x17.nsg13_lv_nmos[vds] @n.xdut.xota.x17.nsg13_lv_nmos[vdss]
+ @n.xdut.xota.x13.nsg13_lv_nmos[vds] @n.xdut.xota.x13.nsg13_lv_nmos[vdss]
echo "mdac_wave $&partc $&nwarm $&nconv"
rusage all
.endc
