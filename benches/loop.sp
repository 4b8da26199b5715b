* loop: OTA gain and loop margins of the amplification phase

* supply, references and inputs behind the bench impedances
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vcms vcms 0 {vcm}
rcm vcms vcm 25
vrps vrps 0 {vcm+vref/2}
rrp vrps vrefp 25
vrns vrns 0 {vcm-vref/2}
rrn vrns vrefn 25
vins vins 0 {vcm}
rinp vins vinp 50
rinn vins vinn 50

* phases held in phi2
vhi his 0 {vdd}
rhi his hi 50
vlo los 0 0
rlo los lo 50

* the stage in phi2 at code 7: cap 8 feeds back, caps 1..7 sit on vcm; side p's summing node
* drives the OTA's negative input
xb vbp vbpc vbnc vbn vcmi vdd 0 bias
xota ginp ginn voutp voutn vcm lo hi hi lo vbp vbpc vbnc vbn vdd 0 ota
xcap topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 0 caparray
xsw vinp vinn topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 voutp voutn vrefp vrefn vcm vcmi
+ lo hi lo hi hi lo
+ lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi lo vdd 0 switches

* next stage: 4 Cu a side through its sampling TG, which is on while this stage amplifies
xnlpn voutp hi nlp 0 sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnlpp voutp lo nlp vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnlp1 nlp 0 cap_cmim w=9u l=9u
xnlp2 nlp 0 cap_cmim w=9u l=9u
xnlp3 nlp 0 cap_cmim w=9u l=9u
xnlp4 nlp 0 cap_cmim w=9u l=9u
xnlnn voutn hi nln 0 sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnlnp voutn lo nln vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnln1 nln 0 cap_cmim w=9u l=9u
xnln2 nln 0 cap_cmim w=9u l=9u
xnln3 nln 0 cap_cmim w=9u l=9u
xnln4 nln 0 cap_cmim w=9u l=9u

* differential probe: Middlebrook's series voltage and shunt current at the OTA's inputs, which
* keep the summing nodes' gate load
vbrkn ginp topn dc 0 ac 0.5
vbrkp ginn topp dc 0 ac 0.5 180
iinjn 0 ginp dc 0 ac 0
iinjp 0 ginn dc 0 ac 0 180

* common-mode probe: the CMFB loop closes inside the OTA, so its return ratio is Blackman's
* Zdead/Zclosed - 1 at the outputs, with the loop killed by an AC short on pcm, the gate line of the
* CMFB current sources (1 aF while the loop is closed)
icmp 0 voutp dc 0 ac 0
icmn 0 voutn dc 0 ac 0
ckill xota.pcm 0 1e-18

* stored CMFB charge: after a settled transient Cs holds vcm - vbn, so ctrl = vbn + vocm - vcm;
* this source reaches ctrl only at DC, through 1 TH, and is clamped to keep the operating point
* search away from a state with the off switches conducting
bctl ctldc 0 v = max(0.1, min(0.8, v(vbn) + (v(voutp) + v(voutn))/2 - v(vcm)))
lctl ctldc xota.ctrl 1e12

* summing nodes: after a settled transient they sit at vcmi, where phi1e left them, less the
* input offset; a unity DC servo through 1 TH again stands in for the caps' feedback, so that an
* offset does not rail the outputs of the open-at-DC network
bsump sdp 0 v = v(vcmi) + max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
bsumn sdn 0 v = v(vcmi) - max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
lsump sdp topp 1e12
lsumn sdn topn 1e12

.nodeset v(xota.ctrl)=0.33 v(vbn)=0.32 v(vbp)=0.7 v(voutp)=0.6 v(voutn)=0.6
.nodeset v(xota.o1p)=0.5 v(xota.o1n)=0.5 v(xota.pcm)=0.7

.control
* inject voltage, differential
ac dec 40 100 10g
let vx = v(ginp) - v(ginn)
let tv = -(v(topn) - v(topp))/vx
let aota = (v(voutp) - v(voutn))/vx

* inject current, differential
alter @vbrkn[acmag] = 0
alter @vbrkp[acmag] = 0
alter @iinjn[acmag] = 0.5
alter @iinjp[acmag] = 0.5
ac dec 40 100 10g
let current_return = i(vbrkn) - i(vbrkp)
let ti = current_return/(1 - current_return)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* close, then kill, the common-mode loop
alter @iinjn[acmag] = 0
alter @iinjp[acmag] = 0
alter @icmp[acmag] = 0.5
alter @icmn[acmag] = 0.5
ac dec 40 100 10g
let zclosed = (v(voutp) + v(voutn))/2
alter ckill = 1
ac dec 40 100 10g
let tcm = (v(voutp) + v(voutn))/2/ac3.zclosed - 1

* take the gains: A0 at 100 Hz; the loop's low-frequency gain is A0 times the feedback factor T/A, taken at
* 1 MHz where the network is purely capacitive (below a few kHz the AC analysis lets the input pair's
* gate leakage drain the floating summing nodes, which a 50 ns phase never sees)
let a0_db = 20*log10(mag(ac1.aota[0]))
let index_1mhz = 160
let beta = mag(ac2.t[index_1mhz]/ac1.aota[index_1mhz])
let loop_a0_db = a0_db + 20*log10(beta)
let feedback_db = -20*log10(beta)

* find each loop's crossover and its margin, the phase wrapped to (-180, 180]
let loop_magnitude = mag(ac2.t)
let loop_phase = 180/pi*cph(ac2.t)
let cm_magnitude = mag(tcm)
let cm_phase = 180/pi*cph(tcm)
let fr = real(frequency)
let n = length(fr)

let ugf_mhz = 0
let pm_deg = 0
let k = 1
while k < n
  if loop_magnitude[k] < 1
    let s = -db(loop_magnitude[k-1])/(db(loop_magnitude[k]) - db(loop_magnitude[k-1]))
    let ugf_mhz = fr[k-1]*(fr[k]/fr[k-1])^s/1e6
    let ph = loop_phase[k-1] + s*(loop_phase[k] - loop_phase[k-1])
    let ph = ph - 360*floor((ph + 180)/360)
    let pm_deg = 180 + ph
    break
  end
  let k = k + 1
end

let cm_ugf_mhz = 0
let cm_pm_deg = 0
let k = 1
while k < n
  if cm_magnitude[k] < 1
    let s = -db(cm_magnitude[k-1])/(db(cm_magnitude[k]) - db(cm_magnitude[k-1]))
    let cm_ugf_mhz = fr[k-1]*(fr[k]/fr[k-1])^s/1e6
    let ph = cm_phase[k-1] + s*(cm_phase[k] - cm_phase[k-1])
    let ph = ph - 360*floor((ph + 180)/360)
    let cm_pm_deg = 180 + ph
    break
  end
  let k = k + 1
end

echo "a0_db = $&a0_db"
echo "loop_a0_db = $&loop_a0_db"
echo "feedback_db = $&feedback_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
