* sampling: distortion of the sampled charge near Nyquist

* record: 32 samples of 15 cycles (coherent, 4.69 MHz at 10 MS/s) after one warm-up period
* Each period costs about 2 s of CPU, almost all of it in the clock edges, so 32 samples a corner
* is what the bench's budget holds.
.param nsamples=32 ncycles=15 nwarm=1 fullscale=0.8 dbfs=-1
.param amplitude={fullscale/2*pwr(10, dbfs/20)} fin={ncycles/nsamples*fclk}
.csparam vddc={vdd}
.csparam fclkc={fclk}
.csparam nsamplesc={nsamples}
.csparam ncyclesc={ncycles}
.csparam nwarmc={nwarm}
.csparam fullscalec={fullscale}
.csparam dbfsc={dbfs}

* 1 Tohm from every node to ground: the floating top plates need a DC path at the operating point
.option rshunt=1e12
.option klu

* supply and references through their real impedances
vsup vsup_src 0 {vdd}
rsup vsup_src vdd 0.5
vcm_s vcm_src 0 {vcm}
rcm vcm_src vcm 25

* clock: 10 MHz, high = sampling phase, 100 ps edges, 50 ohm; it starts high, so at the operating
* point the top plates are held at vcmi, and the first sampling edge is at 60 ns
vclk clk_src 0 pulse({vdd} 0 {10n + 0.5/fclk} 100p 100p {0.5/fclk - 100p} {1/fclk})
rclk clk_src clk 50

* differential sine through 50 ohm a side
vinp_s vinp_src 0 sin({vcm} {amplitude/2} {fin} 0 0 0)
vinn_s vinn_src 0 sin({vcm} {-amplitude/2} {fin} 0 0 0)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* The switch gates come from the switches cell's file without the cell itself, whose 32 select
* drivers this network does not have.
.include $ROOT/circuit/switches.sp

* bias (vcmi) and clocks
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cclk vdd 0 clkgen

* array, top-plate switches and input gates, each unit on its own line
xcap topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 0 caparray
xtop topp topn vcmi phi1e 0 switches_top
xinp1 botp1 vinp phi1 phi1b vdd 0 switches_tgin
xinp2 botp2 vinp phi1 phi1b vdd 0 switches_tgin
xinp3 botp3 vinp phi1 phi1b vdd 0 switches_tgin
xinp4 botp4 vinp phi1 phi1b vdd 0 switches_tgin
xinp5 botp5 vinp phi1 phi1b vdd 0 switches_tgin
xinp6 botp6 vinp phi1 phi1b vdd 0 switches_tgin
xinp7 botp7 vinp phi1 phi1b vdd 0 switches_tgin
xinp8 botp8 vinp phi1 phi1b vdd 0 switches_tgin
xinn1 botn1 vinn phi1 phi1b vdd 0 switches_tgin
xinn2 botn2 vinn phi1 phi1b vdd 0 switches_tgin
xinn3 botn3 vinn phi1 phi1b vdd 0 switches_tgin
xinn4 botn4 vinn phi1 phi1b vdd 0 switches_tgin
xinn5 botn5 vinn phi1 phi1b vdd 0 switches_tgin
xinn6 botn6 vinn phi1 phi1b vdd 0 switches_tgin
xinn7 botn7 vinn phi1 phi1b vdd 0 switches_tgin
xinn8 botn8 vinn phi1 phi1b vdd 0 switches_tgin

* phi2: every bottom plate to vcm, so the floating top plates show the sample
xcmp1 botp1 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp2 botp2 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp3 botp3 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp4 botp4 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp5 botp5 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp6 botp6 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp7 botp7 vcm phi2 phi2b vdd 0 switches_tgmid
xcmp8 botp8 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn1 botn1 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn2 botn2 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn3 botn3 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn4 botn4 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn5 botn5 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn6 botn6 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn7 botn7 vcm phi2 phi2b vdd 0 switches_tgmid
xcmn8 botn8 vcm phi2 phi2b vdd 0 switches_tgmid

* loads of the clocks outside this network: 14 comparator clocks, the OTA's switches, the next
* stage's sampling switch
xlcclk cclk 0 cparasitic c=150f
xlphi1 phi1 0 cparasitic c=10f
xlphi1b phi1b 0 cparasitic c=10f
xlphi2 phi2 0 cparasitic c=10f
xlphi2b phi2b 0 cparasitic c=10f
xlphi2e phi2e 0 cparasitic c=20f
xlphi2eb phi2eb 0 cparasitic c=20f

* estimated wire loads, as in the stage
xcw_vinp vinp 0 cparasitic c=40f
xcw_vinn vinn 0 cparasitic c=40f
xcw_topp topp 0 cparasitic c=10f
xcw_topn topn 0 cparasitic c=10f
xcw_vcmi vcmi 0 cparasitic c=20f
xcw_vcm vcm 0 cparasitic c=40f
xcw_cclk cclk 0 cparasitic c=60f
xcw_phi1 phi1 0 cparasitic c=60f
xcw_phi1b phi1b 0 cparasitic c=60f
xcw_phi1e phi1e 0 cparasitic c=20f
xcw_phi1eb phi1eb 0 cparasitic c=10f
xcw_phi2 phi2 0 cparasitic c=60f
xcw_phi2b phi2b 0 cparasitic c=30f
xcw_phi2e phi2e 0 cparasitic c=20f
xcw_phi2eb phi2eb 0 cparasitic c=20f

* phase-1 state of the clocks and the bias at the operating point
.nodeset v(phi1)={vdd} v(phi1b)=0 v(phi1e)={vdd} v(phi1eb)=0 v(phi2)=0 v(phi2b)={vdd}
.nodeset v(phi2e)=0 v(phi2eb)={vdd} v(cclk)=0 v(vbn)=0.32 v(vbp)=0.7

.save v(topp) v(topn) v(phi1e) v(phi2)

.control
* run the record
let tperiod = 1/fclkc
let tstop = 10e-9 + (nwarmc + nsamplesc) * tperiod
tran 1n $&tstop

* write the waveforms for mbark.sampling, the stimulus and the simulator's cost
set wr_singlescale
set wr_vecnames
wrdata sampling_wave.txt v(topp) v(topn) v(phi1e) v(phi2)
echo "sampling_record $&nwarmc $&nsamplesc $&ncyclesc $&fullscalec $&dbfsc $&fclkc $&vddc"
rusage all
.endc
.end
