* switch_ron: on-resistance of every switch type against level, ss_cold

* Run from the project root: ngspice -b benches/switch_ron.sp
* The corner is set by the three .lib lines, .temp and vdd below.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.include ../circuit/switches.sp
.temp -40
.param supply=1.08 lev=0.6 step=1m
.csparam supply={supply}

* supplies and references
vdd vdd 0 {supply}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 {lev}
vcmi vcmi 0 0.25
vin vin 0 {lev}

* phases: phi1 for the input and reset TGs, phi2 for the DAC and feedback TGs
vphi1 phi1 0 0
vphi1b phi1b 0 {supply}
vphi2 phi2 0 0
vphi1e phi1e 0 0
vhi hi 0 {supply}

* cap 1 feedback, cap 2 +vref, cap 3 -vref, cap 4 vcm; caps 5..8 idle
* each probed plate sits 1 mV from its source, so R = 1 mV / I
* the feedback TG is probed on side n, whose output stays at the level
vbp1 botp1 0 {lev+step}
vbn1 botn1 0 {lev+step}
vbp2 botp2 0 {0.8+step}
vbn2 botn2 0 {0.4+step}
vbp3 botp3 0 {0.4+step}
vbn3 botn3 0 {0.8+step}
vbp4 botp4 0 {lev+step}
vbn4 botn4 0 {lev}
vbp5 botp5 0 {lev}
vbp6 botp6 0 {lev}
vbp7 botp7 0 {lev}
vbp8 botp8 0 {lev}
vbn5 botn5 0 {lev}
vbn6 botn6 0 {lev}
vbn7 botn7 0 {lev}
vbn8 botn8 0 {lev}
vop outp 0 {lev+step}
* top plates: topp 1 mV above vcmi, topn at it
vtp topp 0 {0.25+step}
vtn topn 0 0.25
von outn 0 {lev}

xsw vin vin topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 outp outn vrefp vrefn vcm vcmi
+ phi1 phi1b phi1e 0 phi2 0
+ hi 0 0 0 0 0 0 0  0 hi 0 0 0 0 0 0  0 0 hi 0 0 0 0 0  0 0 0 hi 0 0 0 0
+ vdd 0 switches

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
echo "phase1 level_v input_kohm reset_kohm top_kohm short_kohm"
echo "phase2 level_v feedback_kohm vcm_kohm vrefp_kohm vrefn_kohm"
foreach level 0.35 0.4 0.45 0.5 0.53 0.55 0.56 0.57 0.58 0.6 0.62 0.65 0.7 0.75 0.8 0.85
  alterparam lev = $level
  reset
  * phase 1: input TG of cap 1 and the OTA-output reset
  alter vphi1 dc = $&supply
  alter vphi1b dc = 0
  alter vphi2 dc = 0
  alter vphi1e dc = $&supply
  op
  let r_short = 1m/abs(i(vtn))/1k
  let r_top = 1m/(abs(i(vtp)) - abs(i(vtn)))/1k
  let r_in = 1m/abs(i(vbp1))/1k
  let r_rst = 1m/abs(i(vop))/1k
  echo "phase1 $level $&r_in $&r_rst $&r_top $&r_short"
  * phase 2: feedback, references, common mode
  alter vphi1 dc = 0
  alter vphi1e dc = 0
  alter vphi1b dc = $&supply
  alter vphi2 dc = $&supply
  op
  let r_fb = 1m/abs(i(vbn1))/1k
  let r_cm = 1m/abs(i(vbp4))/1k
  let r_hi = 1m/abs(i(vbp2))/1k
  let r_lo = 1m/abs(i(vbn2))/1k
  echo "phase2 $level $&r_fb $&r_cm $&r_hi $&r_lo"
end
.endc
.end
