* ota_offset: OTA input-referred offset in the amplification phase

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

* bias and amplifier
xb vbp vbpc vbnc vbn vcmi vdd 0 bias
xota inp inn voutp voutn vcm lo hi hi lo vbp vbpc vbnc vbn vdd 0 ota

* loads, about the stage's 1.2 pF a side
xclp voutp 0 cap_cmim w=28u l=28u
xcln voutn 0 cap_cmim w=28u l=28u

* inputs: a unity DC servo through 1 TH holds the input difference at minus the output difference,
* so the outputs settle about Vos from balance and the input difference reads Vos within Vos / A0
bsrvp srvp 0 v = v(vcmi) - max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
bsrvn srvn 0 v = v(vcmi) + max(-0.1, min(0.1, (v(voutp) - v(voutn))/2))
lsrvp srvp inp 1e12
lsrvn srvn inn 1e12

* stored CMFB charge: after a settled transient Cs holds vcm - vbn, so ctrl = vbn + vocm - vcm;
* it reaches ctrl at DC only, as in the loop bench
bctl ctldc 0 v = max(0.1, min(0.8, v(vbn) + (v(voutp) + v(voutn))/2 - v(vcm)))
lctl ctldc xota.ctrl 1e12

.nodeset v(xota.ctrl)=0.33 v(vbn)=0.32 v(vbp)=0.7 v(voutp)=0.6 v(voutn)=0.6
.nodeset v(xota.o1p)=0.5 v(xota.o1n)=0.5 v(xota.pcm)=0.7 v(inp)=0.25 v(inn)=0.25

* temperature sense for the sweep's last point
btemp tsense 0 v = temper

.control
save inp inn voutp voutn srvp srvn tsense

* Walk the temperature from 25 C to the corner's in 1 C steps, each point starting from the last
* one's solution.
* A plain operating point at ss_cold with mismatch missed in three of eight samples, and ngspice's
* transient fallback then left the servo's 1 TH open and the inputs wherever they were.
let tcorner = $temp
let tstep = 1
if tcorner < 25
  let tstep = -1
end
dc temp 25 $&tcorner $&tstep

* take the corner's point; a sweep that stopped short, or inputs off the servo, prints no figure
let last = length(v(tsense)) - 1
let reached = v(tsense)[last]
let vinp = v(inp)[last]
let vinn = v(inn)[last]
let servo_error = abs(vinp - v(srvp)[last]) + abs(vinn - v(srvn)[last])
let sweep_error = abs(reached - tcorner)

* offset: the input difference, inp less inn, that balances the outputs
let offset_signed_mv = 1000 * (vinp - vinn)
let offset_mv = abs(offset_signed_mv)
let output_difference_mv = 1000 * (v(voutp)[last] - v(voutn)[last])
let ocm_v = (v(voutp)[last] + v(voutn)[last])/2
if servo_error < 1e-6 & sweep_error < 0.01
  print offset_signed_mv
  print offset_mv
  print output_difference_mv
  print ocm_v
else
  echo "no offset: the sweep stopped short of the corner's temperature or the inputs sit off the servo"
end
.endc
.end
