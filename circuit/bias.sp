* bias: constant-gm bias, start-up, OTA bias voltages and vcmi

.subckt bias vbp vbpc vbnc vbn vcmi vdd vss

* core
* PMOS mirror 10u/1u: 11 uA at tt, gm/id about 10
xmp1 nn pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2 pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* NMOS 10u/2u diode at 1 uA/um; K = 4 for the multiplier
xmn1 nn nn vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmn2 ny nn ns vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* cascode on the multiplier's wide side: without it the core current moves 4 % over the top 8 %
* of the supply, and a slow ramp then misses the 2 % window; its gate is a long NMOS diode's Vgs
xmn2c pg ncg ny vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmcg1 ncg pg vdd vdd sg13_lv_pmos w=2.5u l=1u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xmcg2 ncg ncg vss vss sg13_lv_nmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Rs sets gm = 2(1 - 1/sqrt K)/Rs, so the OTA's gm tracks a poly resistor
xrs ns vss vss rppd w=1u l=24u
* 1.35 pF each: the core's gates ride on their rails while the supply ramps, so a dead core
* stays dead until the injector acts
xcpg vdd pg cap_cmim w=30u l=30u
xcnn nn vss cap_cmim w=30u l=30u

* start-up
* keeper: 0.3 uA pull-up, independent of the core
xmsk su vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* release: a running core sinks up to 4 uA here and pulls su to ground
xmsr su nn vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* injector: pulls pg down while su is high; its rppd, equal to Rs, limits the kick and reads its
* current against the core's
xmsi pg su sst vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrsi sst vss vss rppd w=1u l=24u

* vbp: PMOS diode on its own cascoded branch, 11 uA, so that charging the OTA's gate lines at
* power-up does not load the core
xmbp1 vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbp2 vbp ncg yp vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmbp3 yp nn vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbn: wide-swing reference, 6 uA
* the sink replica sees about the OTA sinks' drain voltage through a cascode replica, which the
* low NMOS output resistance needs for a true ratio
xmbn1 vbn pg vdd vdd sg13_lv_pmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmbn2 vbn vbnc yn vss sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xmbn3 yn vbn vss vss sg13_lv_nmos w=5u l=2u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* vbnc: NMOS cascode replica over 41 kohm, 6 uA: the sinks keep about 0.22 V at tt
xmnc1 vbnc pg vdd vdd sg13_lv_pmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmnc2 vbnc vbnc nc vss sg13_lv_nmos w=7.5u l=1u as=2.175p ad=2.175p ps=15.58u pd=15.58u
xrnc nc vss vss rppd w=0.5u l=80u

* vbpc: PMOS cascode replica under 41 kohm, 6 uA: the PMOS sources keep about 0.25 V at tt
xmpc1 vbpc nn vss vss sg13_lv_nmos w=5u l=2u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmpc2 vbpc vbpc pc vdd sg13_lv_pmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xrpc vdd pc vss rppd w=0.5u l=80u

* vcmi
* rppd divider at 0.208 vdd, 19 uA: it follows the supply, so the input pair's tail keeps its
* headroom at 1.08 V, and 10 kohm with 1.35 pF is stiff enough for the little CM charge that
* the top plates return each phi1e
xrv1 vdd vcmi vss rppd w=0.5u l=95u
xrv2 vcmi vss vss rppd w=0.5u l=25u
xcv1 vcmi vss cap_cmim w=30u l=30u

* decoupling of the OTA's current-source gates
xcbp vdd vbp cap_cmim w=10u l=10u
xcbn vbn vss cap_cmim w=10u l=10u

.ends bias
