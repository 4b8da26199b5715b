* model_sampling: noise of the sampling network in phi1

* The model bench includes this deck after the kit header and the cells, and runs .noise on it.
* It is no deck bench of its own: it prints no row's figure.

* supply, references and inputs behind the bench impedances
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vcms vcms 0 {vcm}
rcm vcms vcm 25
vrps vrps 0 {vcm+vref/2}
rrp vrps vrefp 25
vrns vrns 0 {vcm-vref/2}
rrn vrns vrefn 25
vins vins 0 dc {vcm} ac 1
rinp vins vinp 50
rinn vins vinn 50

* phases held in phi1: input and top-plate switches on, selects gated off by phi2
vhi his 0 {vdd}
rhi his hi 50
vlo los 0 0
rlo los lo 50

* the stage in phi1: every bottom plate on its input, top plates on vcmi and to each other,
* the OTA's outputs reset to vcm; side p's summing node drives the OTA's negative input
xb vbp vbpc vbnc vbn vcmi vdd 0 bias
xota topn topp voutp voutn vcm hi lo lo hi vbp vbpc vbnc vbn vdd 0 ota
xcap topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 0 caparray
xsw vinp vinn topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 voutp voutn vrefp vrefn vcm vcmi
+ hi lo hi lo lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo vdd 0 switches

* sampled voltage: the charge on each side's eight units over 8 Cu, side p less side n; a
* behavioural source adds no noise and loads nothing
bsampled sampled 0 v = (v(botp1) + v(botp2) + v(botp3) + v(botp4) + v(botp5) + v(botp6) + v(botp7)
+ + v(botp8))/8 - v(topp) - (v(botn1) + v(botn2) + v(botn3) + v(botn4) + v(botn5) + v(botn6)
+ + v(botn7) + v(botn8))/8 + v(topn)

* stored CMFB charge, as in the loop bench: ctrl at vbn + vocm - vcm, reached only at DC
bctl ctldc 0 v = max(0.1, min(0.8, v(vbn) + (v(voutp) + v(voutn))/2 - v(vcm)))
lctl ctldc xota.ctrl 1e12

.nodeset v(vbn)=0.32 v(vbp)=0.7 v(voutp)=0.6 v(voutn)=0.6 v(xota.ctrl)=0.33
.end
