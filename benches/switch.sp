* switch: on-resistance of every transmission gate over its signal range

* each probed gate sees 1 mV, so R = 1 mV / I at every level's operating point
.param lev=0.6 cmfb_lev=0.35 step=1m
.csparam vddc={vdd}

* 1 Tohm from every node to ground: with every phase held, some of the drawn OTA's inner nodes have no
* DC path, and the first operating point found its matrix singular
.option rshunt=1e12

* supplies and references of the array's gates
vsup vdd 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 {lev}
vcmi vcmi 0 0.25
vin vin 0 {lev}

* phases: phi1 for the input and reset gates, phi2 for the DAC and feedback gates
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 0
vphi1e phi1e 0 0
vhi hi 0 {vdd}

* cap 1 feedback, cap 2 +vref, cap 4 vcm; the others idle at the level
vbp1 botp1 0 {lev+step}
vbn1 botn1 0 {lev+step}
vbp2 botp2 0 {0.8+step}
vbn2 botn2 0 {0.4+step}
vbp3 botp3 0 {lev}
vbn3 botn3 0 {lev}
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
von outn 0 {lev}
vtp topp 0 0.25
vtn topn 0 0.25

xsw vin vin topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 outp outn vrefp vrefn vcm vcmi
+ phi1 phi1b phi1e 0 phi2 0
+ hi 0 0 0 0 0 0 0  0 hi 0 0 0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 hi 0 0 0 0
+ vdd 0 switches

* OTA with both phases high: rap joins outp to vcm, rbp joins ctrl to vbn, so that its CMFB gates
* are reached in series pairs through its ports and ctrl alone
xb obp obpc obnc obn ocmi vdd 0 bias
voin oin 0 0.25
vocm ocm 0 0.6
voutp ooutp 0 {0.6+step}
voutn ooutn 0 {0.6+step}
vobn ovbn 0 {cmfb_lev}
vctl xota.ctrl 0 {cmfb_lev+step}
xota oin oin ooutp ooutn ocm hi 0 hi 0 obp obpc obnc ovbn vdd 0 ota

* hold the first stage's outputs near mid-rail: with its outputs and ctrl forced nothing sets them,
* and they sat anywhere from 0.05 to 1.03 V over the corners; they carry none of the probed currents
vo1 o1 0 0.5
ro1p xota.o1p o1 10k
ro1n xota.o1n o1 10k

* start the bias core, the OTA and the three probed select drivers near their working point over the
* corners: without these, and the hold above, the operating points at ss_cold converged only through
* ngspice's transient fallback
.nodeset v(xb.pg)={vdd-0.5} v(xb.nn)=0.33 v(xb.ny)=0.3 v(xb.ns)=0.07 v(xb.ncg)=0.59 v(xb.su)=0.004
.nodeset v(obp)={vdd-0.5} v(obpc)={vdd-0.75} v(obnc)=0.53 v(obn)=0.33 v(ocmi)=0.25 v(xota.pcm)={vdd-0.53}
.nodeset v(xota.o1p)=0.5 v(xota.o1n)=0.5
.nodeset v(xsw.efb1)={vdd} v(xsw.efbb1)=0 v(xsw.ep2)={vdd} v(xsw.epb2)=0 v(xsw.ecm4)={vdd} v(xsw.ecmb4)=0

.control
let input_kohm = 0
let feedback_kohm = 0
let reset_kohm = 0
let dac_kohm = 0
let cmfb_kohm = 0

* sweep the array's gates over 0.35 .. 0.85 V
foreach level 0.35 0.4 0.45 0.5 0.53 0.55 0.57 0.6 0.62 0.65 0.7 0.75 0.8 0.85
  alterparam lev = $level
  reset

  * probe the input gate of cap 1 and the output reset in phase 1
  alter vphi1 dc = $&vddc
  alter vphi1b dc = 0
  alter vphi2 dc = 0
  alter vphi1e dc = $&vddc
  op
  let r = 1m/abs(i(vbp1))/1k
  let input_kohm = max(input_kohm, r)
  if $level ge 0.55 and $level le 0.65
    let r = 1m/abs(i(vop))/1k
    let reset_kohm = max(reset_kohm, r)
  end

  * probe the feedback gate on side n, the references and vcm in phase 2
  alter vphi1 dc = 0
  alter vphi1e dc = 0
  alter vphi1b dc = $&vddc
  alter vphi2 dc = $&vddc
  op
  let r = 1m/abs(i(vbn1))/1k
  let feedback_kohm = max(feedback_kohm, r)
  let r = 1m/abs(i(vbp2))/1k
  let dac_kohm = max(dac_kohm, r)
  let r = 1m/abs(i(vbn2))/1k
  let dac_kohm = max(dac_kohm, r)
  if $level ge 0.55 and $level le 0.65
    let r = 1m/abs(i(vbp4))/1k
    let dac_kohm = max(dac_kohm, r)
  end
end

* probe the CMFB gates: rap's pair at 0.6 V (the output is reset to vcm in phi1), rbp's pair over the range
* of vbn; two series pairs of equal gates share each source, so a gate is 1 mV over the current
alterparam lev = 0.6
foreach level 0.25 0.3 0.35 0.4 0.45
  alterparam cmfb_lev = $level
  reset
  op
  let r = 1m/abs(i(vobn))/1k
  echo "cmfb rbp pair at $level: $&r kohm"
  let cmfb_kohm = max(cmfb_kohm, r)
end
let r = 1m/abs(i(vocm))/1k
echo "cmfb rap pair at 0.6: $&r kohm"
let cmfb_kohm = max(cmfb_kohm, r)
let vbn_bias = v(obn)

echo "input_kohm = $&input_kohm"
echo "feedback_kohm = $&feedback_kohm"
echo "reset_kohm = $&reset_kohm"
echo "dac_kohm = $&dac_kohm"
echo "cmfb_kohm = $&cmfb_kohm"
echo "vbn_v = $&vbn_bias"
.endc
.end
