* mdac: the stage's MDAC with its clocks and bias

.subckt mdac vinp vinn vrefp vrefn vcm clk voutp voutn phi1e phi2 phi2e phi2eb cclk
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8
+ vdd vss

* bias and clocks
xbias vbp vbpc vbnc vbn vcmi vdd vss bias
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cclk vdd vss clkgen

* amplifier: side p's summing node drives the negative input
xota topn topp voutp voutn vcm phi1 phi1b phi2 phi2b vbp vbpc vbnc vbn vdd vss ota

* capacitor array and its switches
xcap topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 vss caparray
xsw vinp vinn topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 voutp voutn vrefp vrefn vcm vcmi
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8 vdd vss switches

* supply decoupling, 4 x 2.4 pF: the clock drivers', the select drivers' and, in the stage, the
* comparators' and the decoder's edges draw their charge from here rather than through the supply's pin
xsupply1 vdd vss cap_cmim w=40u l=40u
xsupply2 vdd vss cap_cmim w=40u l=40u
xsupply3 vdd vss cap_cmim w=40u l=40u
xsupply4 vdd vss cap_cmim w=40u l=40u

* estimated wire loads of the long nets
xcw_vinp vinp vss cparasitic c=40f
xcw_vinn vinn vss cparasitic c=40f
xcw_topp topp vss cparasitic c=10f
xcw_topn topn vss cparasitic c=10f
xcw_voutp voutp vss cparasitic c=30f
xcw_voutn voutn vss cparasitic c=30f
xcw_vcmi vcmi vss cparasitic c=20f
xcw_vcm vcm vss cparasitic c=40f
xcw_vrefp vrefp vss cparasitic c=40f
xcw_vrefn vrefn vss cparasitic c=40f
xcw_phi1 phi1 vss cparasitic c=60f
xcw_phi1e phi1e vss cparasitic c=20f
xcw_phi2 phi2 vss cparasitic c=60f
xcw_phi2e phi2e vss cparasitic c=20f
xcw_phi1b phi1b vss cparasitic c=60f
xcw_phi1eb phi1eb vss cparasitic c=10f
xcw_phi2b phi2b vss cparasitic c=30f
xcw_phi2eb phi2eb vss cparasitic c=20f

.ends mdac
