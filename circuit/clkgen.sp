* clkgen: non-overlapping two-phase clocks with early edges

* gates; each instance sets its sizes
.subckt clkgen_inv a y vdd vss wn=1u wp=2u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=1u wp=1u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss wn=1.5u wp=1u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends clkgen_nor2

.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cclk vdd vss

* clock input
* 1u: the pin's load stays small behind the 50 ohm source
xin1 clk ckb vdd vss clkgen_inv wn=1u wp=2u
* 2u: a fans out to three gates
xin2 ckb a vdd vss clkgen_inv wn=2u wp=4u

* phi1e = clk AND phi1: falls first on clk fall, rises only after phi1 has risen
* 2u: the NAND feeds one inverter
xe1 a phi1 e1b vdd vss clkgen_nand2 wn=2u wp=2u
* 4u: 8u of top-plate switches, the sensing gates and its wire
xe2 e1b phi1e vdd vss clkgen_inv wn=4u wp=8u
* 1u: phi1eb loads little
xe3 phi1e phi1eb vdd vss clkgen_inv wn=1u wp=2u

* phi1 falls after phi1e; an RC sets part of the lag, so it spreads less over the corners than gates do
* 4 kohm and 25 fF: about 0.1 ns
xrd phi1e d1e vss rppd w=0.5u l=8u
xcd d1e vss cap_cmim w=4u l=4u

* phi1 = (clk OR late phi1e) AND NOT phi2, so it rises only after phi2 has fallen
* 1u and 2u NMOS, 6u series PMOS: small gates, whose delay is part of the lag
xm1 a d1e m vdd vss clkgen_nor2 wn=1u wp=6u
xm2 m phi2 p1 vdd vss clkgen_nor2 wn=2u wp=6u

* phi1 drivers: 270u of gates a phase (16 input TGs, two reset TGs) and the OTA's switches
* taper of about 4 from the NOR; phi1b takes three stages and phi1 four, and trails it by 0.07 ns at most
xb1 p1 k1 vdd vss clkgen_inv wn=1.5u wp=3u
xb2 k1 k2 vdd vss clkgen_inv wn=4u wp=8u
xb3 k2 phi1b vdd vss clkgen_inv wn=16u wp=32u
xb4 k2 k4 vdd vss clkgen_inv wn=6u wp=12u
xb5 k4 phi1 vdd vss clkgen_inv wn=20u wp=40u

* cclk = NOT clk AND NOT phi1e: rises once the top-plate switch is off, falls at clk rise
* series PMOS: the NOR trips only when phi1e is well below mid-rail
xc1 phi1e a c0 vdd vss clkgen_nor2 wn=1u wp=2u
* four stages: the gap after the top-plate switch opens, and drive for 14 comparators
* 0.35u channels in the first two: the gap stays above 0.25 ns at ff_cold
xc2 c0 c1 vdd vss clkgen_inv wn=0.5u wp=1u l=0.35u
xc3 c1 c2 vdd vss clkgen_inv wn=1u wp=2u l=0.35u
xc4 c2 c3 vdd vss clkgen_inv wn=3u wp=6u
xc5 c3 cclk vdd vss clkgen_inv wn=8u wp=16u

* phi2 waits for the comparators and the decoder: 3.0 ns after cclk at tt, 3.5 ns at ss_cold
* long-channel chain, slowed with the process as the comparator is
xt1 cclk t1 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt2 t1 t2 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt3 t2 t3 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt4 t3 t4 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt5 t4 t5 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt6 t5 t6 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt7 t6 t7 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt8 t7 t8 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
* four more stages: in the stage the selects settled 0.25 ns after phi2 rose at tt
xt9 t8 t9 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt10 t9 t10 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt11 t10 t11 vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u
xt12 t11 cd vdd vss clkgen_inv wn=0.5u wp=1u l=0.65u

* phi2 ends late: clk rise delayed, so phi2e falls 0.3 to 0.7 ns first
xl1 ckb l1 vdd vss clkgen_inv wn=0.5u wp=1u l=0.55u
xl2 l1 abl vdd vss clkgen_inv wn=0.5u wp=1u l=0.55u

* phi2e = phi2 AND NOT clk: rises just after phi2 and falls at clk rise, ahead of phi2
* the next stage samples on its fall, so the residue is taken before the feedback opens
* 2u: drives one inverter
xq1 phi2 ckb q1b vdd vss clkgen_nand2 wn=2u wp=2u
* 3u: the next stage's sampling switch and its wire, about 40 fF
xr1 q1b phi2e vdd vss clkgen_inv wn=3u wp=6u
* 1u: phi2eb loads little
xr2 phi2e phi2eb vdd vss clkgen_inv wn=1u wp=2u

* phi2 = cd AND phi1b AND NOT late clk
* 1.5u: three in series
xq2 cd phi1b abl q2b vdd vss clkgen_nand3 wn=1.5u wp=1u
* phi2 drivers: 32 select-driver inputs (128u of gates), the OTA's switches and the wire
xs1 q2b s1 vdd vss clkgen_inv wn=1u wp=2u
xs2 s1 s2 vdd vss clkgen_inv wn=3u wp=6u
xs3 s2 phi2 vdd vss clkgen_inv wn=10u wp=20u
xs4 s2 s4 vdd vss clkgen_inv wn=1u wp=2u
xs5 s4 phi2b vdd vss clkgen_inv wn=2u wp=4u

* wires inside the generator
xcwcd cd vss cparasitic c=2f

.ends clkgen
