* ota_gain: OTA DC open-loop gain

* supply and reference behind the bench impedances
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vcms vcms 0 {vcm}
rcm vcms vcm 25

* phases held in phi2
vhi his 0 {vdd}
rhi his hi 50
vlo los 0 0
rlo los lo 50

* bias and amplifier; the bias block is not drawn, so its schematic comes in with the bench
.include ../circuit/bias.sp
xb vbp vbpc vbnc vbn vcmi vdd 0 bias
xota inp inn voutp voutn vcm lo hi hi lo vbp vbpc vbnc vbn vdd 0 ota

* loads, about the stage's 1.2 pF a side
xclp voutp 0 cap_cmim w=28u l=28u
xcln voutn 0 cap_cmim w=28u l=28u

* inputs: a unity DC servo through 1 TH balances the outputs at vcmi, open at the test frequency,
* and the test signal comes in through 1 F
bsrvp srvp 0 v = v(vcmi) - max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
bsrvn srvn 0 v = v(vcmi) + max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
lsrvp srvp inp 1e12
lsrvn srvn inn 1e12
vtstp tstp 0 dc 0 ac 0.5
vtstn tstn 0 dc 0 ac 0.5 180
ctstp tstp inp 1
ctstn tstn inn 1

* stored CMFB charge: after a settled transient Cs holds vcm - vbn, so ctrl = vbn + vocm - vcm;
* it reaches ctrl at DC only, as in the loop bench
bctl ctldc 0 v = max(0.1, min(0.8, v(vbn) + (v(voutp) + v(voutn))/2 - v(vcm)))
lctl ctldc xota.ctrl 1e12

.nodeset v(xota.ctrl)=0.33 v(vbn)=0.32 v(vbp)=0.7 v(voutp)=0.6 v(voutn)=0.6
.nodeset v(xota.o1p)=0.5 v(xota.o1n)=0.5 v(xota.pcm)=0.7

.control
save inp inn voutp voutn vcmi
op
let ocm_v = (v(voutp) + v(voutn))/2
echo "ocm_v = $&ocm_v"

* differential gain at 10 Hz
ac dec 10 10 1k
let a0 = mag((v(voutp) - v(voutn))/(v(inp) - v(inn)))
let a0_db = db(a0[0])
echo "a0_db = $&a0_db"
.endc
.end
