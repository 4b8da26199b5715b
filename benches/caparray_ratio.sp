* caparray_ratio: residue error from the array's ratios and parasitics

* The capacitance matrix comes from one AC point: instance a drives topp and
* instance b drives topn, every other port is held at 0 V by a source whose
* current gives that port's coupling. The charge transfer is then solved in
* the control section at the residue bench's points, with feedback cap f on
* each side (cap L+1 for L <= 7, cap L-7 above), the others on +vref, -vref or
* vcm as the decoder sets them, and an OTA of finite gain. The figure is the
* largest departure from the same stage built of ideal equal units.

.param freq=1e6
.csparam vcmc={vcm}
.csparam vrefc={vref}
.csparam freqc={freq}

* instance a: topp driven
xa ta_p ta_n ba_p1 ba_p2 ba_p3 ba_p4 ba_p5 ba_p6 ba_p7 ba_p8
+ ba_n1 ba_n2 ba_n3 ba_n4 ba_n5 ba_n6 ba_n7 ba_n8 0 caparray
vatp ta_p 0 dc 0 ac 1
vatn ta_n 0 dc 0 ac 0
vap1 ba_p1 0 dc 0 ac 0
vap2 ba_p2 0 dc 0 ac 0
vap3 ba_p3 0 dc 0 ac 0
vap4 ba_p4 0 dc 0 ac 0
vap5 ba_p5 0 dc 0 ac 0
vap6 ba_p6 0 dc 0 ac 0
vap7 ba_p7 0 dc 0 ac 0
vap8 ba_p8 0 dc 0 ac 0
van1 ba_n1 0 dc 0 ac 0
van2 ba_n2 0 dc 0 ac 0
van3 ba_n3 0 dc 0 ac 0
van4 ba_n4 0 dc 0 ac 0
van5 ba_n5 0 dc 0 ac 0
van6 ba_n6 0 dc 0 ac 0
van7 ba_n7 0 dc 0 ac 0
van8 ba_n8 0 dc 0 ac 0

* instance b: topn driven
xb tb_p tb_n bb_p1 bb_p2 bb_p3 bb_p4 bb_p5 bb_p6 bb_p7 bb_p8
+ bb_n1 bb_n2 bb_n3 bb_n4 bb_n5 bb_n6 bb_n7 bb_n8 0 caparray
vbtp tb_p 0 dc 0 ac 0
vbtn tb_n 0 dc 0 ac 1
vbp1 bb_p1 0 dc 0 ac 0
vbp2 bb_p2 0 dc 0 ac 0
vbp3 bb_p3 0 dc 0 ac 0
vbp4 bb_p4 0 dc 0 ac 0
vbp5 bb_p5 0 dc 0 ac 0
vbp6 bb_p6 0 dc 0 ac 0
vbp7 bb_p7 0 dc 0 ac 0
vbp8 bb_p8 0 dc 0 ac 0
vbn1 bb_n1 0 dc 0 ac 0
vbn2 bb_n2 0 dc 0 ac 0
vbn3 bb_n3 0 dc 0 ac 0
vbn4 bb_n4 0 dc 0 ac 0
vbn5 bb_n5 0 dc 0 ac 0
vbn6 bb_n6 0 dc 0 ac 0
vbn7 bb_n7 0 dc 0 ac 0
vbn8 bb_n8 0 dc 0 ac 0

.control
ac lin 1 $&freqc $&freqc
let omega = 2 * pi * freqc
echo "caparray_ratio: capacitance matrix at $&freqc Hz"

* Read the couplings in fF: current into a held port is +j omega C
let cpp = -imag(i(vatp)) / omega * 1e15
let cnn = -imag(i(vbtn)) / omega * 1e15
let cpn = imag(i(vatn)) / omega * 1e15
let cnp = imag(i(vbtp)) / omega * 1e15
let p_bp = vector(8)
let p_bn = vector(8)
let n_bp = vector(8)
let n_bn = vector(8)
let k = 0
while k < 8
  let unit = k + 1
  let p_bp[k] = imag(i(vap$&unit)) / omega * 1e15
  let p_bn[k] = imag(i(van$&unit)) / omega * 1e15
  let n_bp[k] = imag(i(vbp$&unit)) / omega * 1e15
  let n_bn[k] = imag(i(vbn$&unit)) / omega * 1e15
  let k = k + 1
end

* Print the matrix rows that matter
let unit_mean = (mean(p_bp) + mean(n_bn)) / 2
let spread_p = (vecmax(p_bp) - vecmin(p_bp)) / unit_mean * 100
let spread_n = (vecmax(n_bn) - vecmin(n_bn)) / unit_mean * 100
let par_p = cpp - 8 * mean(p_bp)
let par_n = cnn - 8 * mean(n_bn)
let top_mismatch = abs(cpp - cnn) / cpp * 100
echo "unit_ff = $&unit_mean"
echo "topp_total_ff = $&cpp"
echo "topn_total_ff = $&cnn"
echo "top_coupling_ff = $&cpn"
echo "topp_parasitic_ff = $&par_p"
echo "topn_parasitic_ff = $&par_n"
echo "unit_spread_p_pct = $&spread_p"
echo "unit_spread_n_pct = $&spread_n"
echo "top_mismatch_pct = $&top_mismatch"

* OTA gain at the specification's 76 dB floor, where top-plate parasitic costs most
let gain = 10 ^ (76 / 20)
let vrefp = vcmc + vrefc / 2
let vrefn = vcmc - vrefc / 2

* Points: 10 mV each side of the 14 transitions, and +-0.39 V
let points = vector(30)
let j = 0
while j < 14
  let thr = (2 * (j + 1) - 15) * vrefc / 16
  let points[2 * j] = thr - 0.01
  let points[2 * j + 1] = thr + 0.01
  let j = j + 1
end
let points[28] = -0.39
let points[29] = 0.39

* Solve the charge transfer at each point
let worst = 0
let worst_vin = 0
let j = 0
while j < 30
  let vin = points[j]
  let vinp = vcmc + vin / 2
  let vinn = vcmc - vin / 2

  * Decide the code as an ideal flash would
  let level = 0
  let t = 1
  while t < 15
    if vin > (2 * t - 15) * vrefc / 16
      let level = level + 1
    end
    let t = t + 1
  end
  if level <= 7
    let f = level + 1
  else
    let f = level - 7
  end

  * Charge moved onto each top plate by the DAC caps
  let sp = 0
  let sn = 0
  let k = 1
  while k <= 8
    if k = f
      let sp = sp - p_bp[k - 1] * vinp - p_bn[k - 1] * vinn
      let sn = sn - n_bn[k - 1] * vinn - n_bp[k - 1] * vinp
    else
      let vp = vcmc
      let vn = vcmc
      if level <= 7
        if k >= level + 2
          let vp = vrefn
          let vn = vrefp
        end
      else
        if (k <= level - 8) | (k = 8)
          let vp = vrefp
          let vn = vrefn
        end
      end
      let sp = sp + p_bp[k - 1] * (vp - vinp) + p_bn[k - 1] * (vn - vinn)
      let sn = sn + n_bn[k - 1] * (vn - vinn) + n_bp[k - 1] * (vp - vinp)
    end
    let k = k + 1
  end

  * Solve for the top-plate moves and vd = voutp - voutn (Cramer)
  let cfp = p_bp[f - 1] - p_bn[f - 1]
  let cfn = n_bp[f - 1] - n_bn[f - 1]
  let rp = sp + (p_bp[f - 1] + p_bn[f - 1]) * vcmc
  let rn = sn + (n_bp[f - 1] + n_bn[f - 1]) * vcmc
  let a11 = cpp
  let a12 = -cpn
  let a13 = -cfp / 2
  let a21 = -cnp
  let a22 = cnn
  let a23 = -cfn / 2
  let a31 = -1
  let a32 = 1
  let a33 = -1 / gain
  let det = a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31)
  let det3 = -a11 * rn * a32 + a12 * rn * a31 + rp * (a21 * a32 - a22 * a31)
  let vd = det3 / det

  * Ideal units, same OTA
  let ideal = (8 * vin - (level - 7) * vrefc) / (1 + 8 / gain)
  let err = abs(vd - ideal) * 1000
  if err > worst
    let worst = err
    let worst_vin = vin
  end
  let j = j + 1
end

echo "worst_at_vin_v = $&worst_vin"
echo "ratio_error_mv = $&worst"
echo "caparray_ratio: done"
.endc

.end
