* startup: bias start-up from zero on a fast and a slow supply ramp

* The working state comes from an ordinary operating point at full supply. Each ramp then starts
* with every node at zero (uic). The core current is read across Rs as v(xb.ns), the injector's
* across an equal rppd as v(xb.sst), so both compare directly with the working value of v(xb.ns).
* A sample is settled when the core is within 2 % of its working value and the injector carries
* less than 1 % of it. settle_us runs from the supply reaching 90 % to the last unsettled sample,
* and is the run's length when the last sample is still unsettled.

.param tramp=1u
.csparam vddc={vdd}

* supply and common mode ramp together, behind the bench impedances
vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vcms vcms 0 dc {vcm} pwl(0 0 {tramp} {vcm})
rcm vcms vcm 25

* phases held in phi2, the high level from the ramping supply
rhi vdd hi 50
rlo lo 0 50

* bias with its load, the OTA; inputs on vcmi as after sampling
xb vbp vbpc vbnc vbn vcmi vdd 0 bias
xota vcmi vcmi outp outn vcm lo hi hi lo vbp vbpc vbnc vbn vdd 0 ota
xlp1 outp 0 cap_cmim w=9u l=9u
xlp2 outp 0 cap_cmim w=9u l=9u
xlp3 outp 0 cap_cmim w=9u l=9u
xlp4 outp 0 cap_cmim w=9u l=9u
xln1 outn 0 cap_cmim w=9u l=9u
xln2 outn 0 cap_cmim w=9u l=9u
xln3 outn 0 cap_cmim w=9u l=9u
xln4 outn 0 cap_cmim w=9u l=9u

.control
* working state
op
let nsop = v(xb.ns)

* fast ramp: 1 us, then 5 us
save v(vdd) v(xb.ns) v(xb.sst)
tran 5n 6u 0 5n uic
let bad = (abs(v(xb.ns)/op1.nsop - 1) gt 0.02) + (v(xb.sst)/op1.nsop gt 0.01)
let idx = vector(length(time))
let last = vecmax((bad gt 0)*idx)
let t90 = vecmin(time + 1e3*(v(vdd) lt 0.9*$&vddc))
let tend = time[length(time) - 1]
let settle1 = (time[last] - t90)*(last lt length(time) - 1) + tend*(last ge length(time) - 1)
let settle1 = abs(1e6*settle1*(settle1 gt 0))

* slow ramp: 100 us, then 6 us; a coarser step is enough away from the edges
alterparam tramp=100u
reset
save v(vdd) v(xb.ns) v(xb.sst)
tran 20n 106u 0 50n uic
let bad = (abs(v(xb.ns)/op1.nsop - 1) gt 0.02) + (v(xb.sst)/op1.nsop gt 0.01)
let idx = vector(length(time))
let last = vecmax((bad gt 0)*idx)
let t90 = vecmin(time + 1e3*(v(vdd) lt 0.9*$&vddc))
let tend = time[length(time) - 1]
let settle2 = (time[last] - t90)*(last lt length(time) - 1) + tend*(last ge length(time) - 1)
let settle2 = abs(1e6*settle2*(settle2 gt 0))

let settle_us = tran1.settle1
if settle2 gt settle_us
  let settle_us = settle2
end
echo "settle_us = $&settle_us"
.endc
.end
