* clkgen: edge order and gaps of the stage clocks, loaded by the real switches

* supply, clock, references through their source impedances
vsup vdds 0 {vdd}
rsup vdds vdd 0.5
vclk clks 0 pulse({vdd} 0 {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clks clk 50
vref vrefs 0 {vcm}
rrefp vrefs vrefp 25
rrefn vrefs vrefn 25
rcm vrefs vcm 25
vcmis vcmis 0 0.25
rcmi vcmis vcmi 25
vins vins 0 {vcm}
rinp vins vinp 50
rinn vins vinn 50

* the generator
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cclk vdd 0 clkgen

* switches and array as the load of phi1, phi1b, phi1e and phi2; one select a cap, as for code 3
xsw vinp vinn topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 vcm vcm vrefp vrefn vcm vcmi
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ 0 0 0 vdd 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 vdd vdd vdd vdd  vdd vdd vdd 0 0 0 0 0
+ vdd 0 switches
xcap topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 0 caparray

* 14 comparator clocks (tail and four reset gates each, with their wiring)
xlcclk cclk 0 cparasitic c=150f
* the OTA's reset and CMFB switches
xlphi1 phi1 0 cparasitic c=10f
xlphi1b phi1b 0 cparasitic c=10f
xlphi2 phi2 0 cparasitic c=10f
xlphi2b phi2b 0 cparasitic c=10f
* the next stage's sampling switch
xlphi2e phi2e 0 cparasitic c=20f
xlphi2eb phi2eb 0 cparasitic c=20f

* wires across the stage
xcwcclk cclk 0 cparasitic c=60f
xcwphi1 phi1 0 cparasitic c=60f
xcwphi1b phi1b 0 cparasitic c=60f
xcwphi1e phi1e 0 cparasitic c=20f
xcwphi1eb phi1eb 0 cparasitic c=20f
xcwphi2 phi2 0 cparasitic c=60f
xcwphi2b phi2b 0 cparasitic c=60f
xcwphi2e phi2e 0 cparasitic c=20f
xcwphi2eb phi2eb 0 cparasitic c=20f

* clk starts high: give the solver the phase-1 state, which it can miss from zero at ss_cold
.nodeset v(phi1)={vdd} v(phi1b)=0 v(phi1e)={vdd} v(phi1eb)=0 v(phi2)=0 v(phi2b)={vdd}
.nodeset v(phi2e)=0 v(phi2eb)={vdd} v(cclk)=0

.tran 1n 215n
.save v(clk) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(cclk)

* edges of the second period: clk falls at 150 ns and rises at 200 ns
.meas tran t_off when v(phi1e)={0.1*vdd} fall=1 td=140n
.meas tran t_phi1e_fall when v(phi1e)={0.5*vdd} fall=1 td=140n
.meas tran t_phi1_fall when v(phi1)={0.5*vdd} fall=1 td=140n
.meas tran t_cclk_rise when v(cclk)={0.5*vdd} rise=1 td=140n
.meas tran t_phi2_rise when v(phi2)={0.5*vdd} rise=1 td=140n
.meas tran t_phi2_fall when v(phi2)={0.5*vdd} fall=1 td=190n
.meas tran t_phi2e_fall when v(phi2e)={0.5*vdd} fall=1 td=190n
.meas tran t_phi1_rise when v(phi1)={0.5*vdd} rise=1 td=190n

* figures, in ns
.meas tran cclk_gap_ns param='(t_cclk_rise - t_off)*1e9'
.meas tran phi1_lag_ns param='(t_phi1_fall - t_phi1e_fall)*1e9'
.meas tran phi2_gap_ns param='(t_phi2_rise - t_phi1_fall)*1e9'
.meas tran phi2_after_cclk_ns param='(t_phi2_rise - t_cclk_rise)*1e9'
.meas tran phi2e_lead_ns param='(t_phi2_fall - t_phi2e_fall)*1e9'
.meas tran nonoverlap_ns param='(t_phi1_rise - t_phi2_fall)*1e9'
.meas tran settle_window_ns param='(t_phi2_fall - t_phi2_rise)*1e9'

.end
