* ota: two-stage Miller OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbpc vbnc vbn vdd vss

* first stage
* tail 120u at the vbp density: 133 uA at tt
xmt tc vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
* tail cascode: with the tail's plain output resistance, the input CM fed back through the caps
* closes a positive CM loop of gain above one
xmtc tail vbpc tc vdd sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
* input pair in its own well: 66 uA each, gm1 1.1 mS; short L keeps the gate load on the summing
* node near 90 fF
xm1p fp inp tail tail sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xm1n fn inn tail tail sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* sinks 80u at the vbn density, 91 uA: long L for the folding node's resistance
xmskp fp vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmskn fn vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* NMOS cascodes at the replica's density, 25 uA
xmncp o1p vbnc fp vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmncn o1n vbnc fn vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* PMOS cascodes, 25 uA
xmpcp o1p vbpc pcp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmpcn o1n vbpc pcn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* fixed part of the PMOS load, 17 uA
xmpsp pcp vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xmpsn pcn vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
* CMFB part of the PMOS load, 8 uA: a third of the branch, so corner shifts of the fixed currents
* move ctrl by tens of millivolts only; gm_cm about 0.1 gm1
xmpmp pcp pcm vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmpmn pcn pcm vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* second stage
* gate lines of the output devices behind 200 kohm and 1 pF: their Cgd would otherwise couple the
* output's CM swing into vbp and vbnc, and through the first stage back to the output, a loop
* that only the CM sees and that left the CMFB loop near 25 deg of margin
xrf7 vbp vb7 vss rppd w=0.5u l=385u
xcf7 vdd vb7 cap_cmim w=26u l=26u
xrf8 vbnc vb8 vss rppd w=0.5u l=385u
xcf8 vb8 vss cap_cmim w=26u l=26u
* 200u at the vbp density: 230 uA, sets p2 for a 50 MHz loop crossover
xm7p outp vb7 vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
xm7n outn vb7 vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
* cascodes: the NMOS output resistance alone leaves the stage at 26 dB
xm8p outp vb8 s6p vss sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xm8n outn vb8 s6n vss sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* gm6 1.6 mS at gm/id about 7: holds the first stage's output near 0.53 V, headroom for its
* NMOS cascode
xm6p s6p o1p vss vss sg13_lv_nmos w=13u l=0.5u ng=3 as=3.12p ad=3.12p ps=18.77u pd=18.77u
xm6n s6n o1n vss vss sg13_lv_nmos w=13u l=0.5u ng=3 as=3.12p ad=3.12p ps=18.77u pd=18.77u

* Miller compensation
* Cc 0.3 pF: GBW with gm1, and the OTA's noise; Rz 3.2 kohm, about 5/gm6, puts the zero in the
* left half-plane near 200 MHz for 72..78 deg over the corners
xrzp o1p czp vss rppd w=1u l=12u
xrzn o1n czn vss rppd w=1u l=12u
xccp czp outp cap_cmim w=14u l=14u
xccn czn outn cap_cmim w=14u l=14u

* first-stage short in phi1
* the output reset alone leaves the Miller caps holding the last residue, and the input offset
* times the gain winds up on them
xmrn o1p phi1 o1n vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmrp o1p phi1b o1n vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* CMFB sense
* Cs = Cu: ctrl follows the output CM at about 0.7
xcsp ctrl outp cap_cmim w=9u l=9u
xcsn ctrl outn cap_cmim w=9u l=9u
* mcs at the vbn density, 17 uA with ctrl at vbn; its cascode holds its drain where the vbn
* replica holds its own, so that ctrl rests near vbn
xmcs csd ctrl vss vss sg13_lv_nmos w=15u l=2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xmcsc pcm vbnc csd vss sg13_lv_nmos w=22.5u l=1u ng=5 as=5.4p ad=5.4p ps=31.44u pd=31.44u $ five 4.5 um fingers: at most 5 um a finger
* diode 2x the CMFB loads; short L keeps the pcm pole well above the CM crossover
xmpd pcm pcm vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CMFB refresh: Cr across Cs in phi1, charged to vcm - vbn in phi2
xcrp rbp rap cap_cmim w=9u l=9u
xcrn rbn ran cap_cmim w=9u l=9u
* TGs to the output and to vcm pass 0.6 V, where both halves are weakest at ss_cold: the PMOS sits
* in its own well on the fixed side, as the array's mid-rail TGs do
xs1pn rap phi1 outp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 3.6 kohm at 0.6 V, ss_cold; two 3 um fingers: at most 5 um a finger
xs1pp rap phi1b outp outp sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs2pn rbp phi1 ctrl vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ ctrl near vbn: 4.2 kohm at 0.45 V, ss_cold
xs2pp rbp phi1b ctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ keeps it a TG
xs3pn rap phi2 vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs3pp rap phi2b vcm vcm sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs4pn rbp phi2 vbn vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as xs2pn
xs4pp rbp phi2b vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ keeps it a TG
xs1nn ran phi1 outn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs1np ran phi1b outn outn sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs2nn rbn phi1 ctrl vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as xs2pn
xs2np rbn phi1b ctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ keeps it a TG
xs3nn ran phi2 vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs3np ran phi2b vcm vcm sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ as xs1pn
xs4nn rbn phi2 vbn vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as xs2pn
xs4np rbn phi2b vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ keeps it a TG

.ends ota
