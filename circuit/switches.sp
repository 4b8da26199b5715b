* switches: sampling, DAC and feedback switches of the MDAC

* input TG, bottom plate to its input; phi1
* PMOS in its own well on the input: no body effect, so the gate conducts through mid-rail
.subckt switches_tgin bot in en enb vdd vss
* 16u each: at most 1.8 kohm over 0.35..0.85 V at ss_cold (worst near 0.57 V, where both halves are weak)
xn bot en in vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
* 16u: matches the NMOS at the crossover near 0.57 V
xp bot enb in in sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
* n-well of the PMOS
xcwell in vss cparasitic c=6f
.ends switches_tgin

* mid-rail TG, bulk of its PMOS on the fixed side a (vcm, or the OTA output)
.subckt switches_tgmid bot a en enb vdd vss
* 8u each: 2.6 kohm at 0.6 V, 3.8 kohm at worst (0.55 V), ss_cold
xn bot en a vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 8u: own well, carries the current above 0.57 V
xp bot enb a a sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* n-well of the PMOS
xcwell a vss cparasitic c=3f
.ends switches_tgmid

* feedback TG, PMOS well on the OTA output side
.subckt switches_tgfb bot out en enb vdd vss
* 12u each: 1.7 kohm at 0.6 V, 2.3 kohm at worst, ss_cold; it sits inside the amplifier's loop
xn bot en out vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
* 12u: own well, equal share with the NMOS
xp bot enb out out sg13_lv_pmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
* n-well of the PMOS
xcwell out vss cparasitic c=4f
.ends switches_tgfb

* TG to the upper reference (0.8 V)
.subckt switches_tghi bot ref en enb vdd vss
* 1u: keeps the gate a TG; it conducts only while the plate is below mid-rail
xn bot en ref vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 4u: 1.6 kohm at 0.8 V, ss_cold, with its bulk on vdd
xp bot enb ref vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends switches_tghi

* TG to the lower reference (0.4 V)
.subckt switches_tglo bot ref en enb vdd vss
* 3u: 2.1 kohm at 0.4 V, ss_cold
xn bot en ref vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* 1u: keeps the gate a TG; it conducts only while the plate is above mid-rail
xp bot enb ref vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends switches_tglo

* top-plate switches to vcmi and between the summing nodes; phi1e
.subckt switches_top topp topn vcmi phi1e vss
* 2u: 1.0 kohm at vcmi 0.25 V, ss_cold; small, so little charge lands on the summing node
xtopp topp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtopn topn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 4u: 0.45 kohm, carries the differential sampling current; its charge splits equally
xshort topp phi1e topn vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends switches_top

* select driver: en = phi2 AND sel, for both sides' TGs of one select
.subckt switches_drive sel phi2 en enb vdd vss
* NAND stack 2u: up to 24u of PMOS gates and the inverter; the TGs close 0.2 ns after phi2 at tt, 0.34 ns at ss_cold
xna enb phi2 mid vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnb mid sel vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* NAND pull-ups 2u: rising enb turns the PMOS halves off first
xpa enb phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpb enb sel vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* inverter 2u/4u: drives the NMOS gates (up to 24u)
xni en enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpi en enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* lines to both sides of the array
xcwen en vss cparasitic c=10f
xcwenb enb vss cparasitic c=10f
.ends switches_drive

.subckt switches vinp vinn topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 outp outn vrefp vrefn vcm vcmi
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 selp1 selp2 selp3 selp4 selp5 selp6 selp7 selp8
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 selcm1 selcm2 selcm3 selcm4 selcm5 selcm6 selcm7 selcm8
+ vdd vss

* top plates to vcmi and to each other; opening them is the sampling instant
xtop topp topn vcmi phi1e vss switches_top

* OTA outputs to vcm in phi1
xrstp outp vcm phi1 phi1b vdd vss switches_tgmid
xrstn outn vcm phi1 phi1b vdd vss switches_tgmid

* input TGs, side p
xinp1 botp1 vinp phi1 phi1b vdd vss switches_tgin
xinp2 botp2 vinp phi1 phi1b vdd vss switches_tgin
xinp3 botp3 vinp phi1 phi1b vdd vss switches_tgin
xinp4 botp4 vinp phi1 phi1b vdd vss switches_tgin
xinp5 botp5 vinp phi1 phi1b vdd vss switches_tgin
xinp6 botp6 vinp phi1 phi1b vdd vss switches_tgin
xinp7 botp7 vinp phi1 phi1b vdd vss switches_tgin
xinp8 botp8 vinp phi1 phi1b vdd vss switches_tgin

* input TGs, side n
xinn1 botn1 vinn phi1 phi1b vdd vss switches_tgin
xinn2 botn2 vinn phi1 phi1b vdd vss switches_tgin
xinn3 botn3 vinn phi1 phi1b vdd vss switches_tgin
xinn4 botn4 vinn phi1 phi1b vdd vss switches_tgin
xinn5 botn5 vinn phi1 phi1b vdd vss switches_tgin
xinn6 botn6 vinn phi1 phi1b vdd vss switches_tgin
xinn7 botn7 vinn phi1 phi1b vdd vss switches_tgin
xinn8 botn8 vinn phi1 phi1b vdd vss switches_tgin

* select drivers, gated by phi2
xdfb1 fb1 phi2 efb1 efbb1 vdd vss switches_drive
xdfb2 fb2 phi2 efb2 efbb2 vdd vss switches_drive
xdfb3 fb3 phi2 efb3 efbb3 vdd vss switches_drive
xdfb4 fb4 phi2 efb4 efbb4 vdd vss switches_drive
xdfb5 fb5 phi2 efb5 efbb5 vdd vss switches_drive
xdfb6 fb6 phi2 efb6 efbb6 vdd vss switches_drive
xdfb7 fb7 phi2 efb7 efbb7 vdd vss switches_drive
xdfb8 fb8 phi2 efb8 efbb8 vdd vss switches_drive
xdp1 selp1 phi2 ep1 epb1 vdd vss switches_drive
xdp2 selp2 phi2 ep2 epb2 vdd vss switches_drive
xdp3 selp3 phi2 ep3 epb3 vdd vss switches_drive
xdp4 selp4 phi2 ep4 epb4 vdd vss switches_drive
xdp5 selp5 phi2 ep5 epb5 vdd vss switches_drive
xdp6 selp6 phi2 ep6 epb6 vdd vss switches_drive
xdp7 selp7 phi2 ep7 epb7 vdd vss switches_drive
xdp8 selp8 phi2 ep8 epb8 vdd vss switches_drive
xdn1 seln1 phi2 en1 enb1 vdd vss switches_drive
xdn2 seln2 phi2 en2 enb2 vdd vss switches_drive
xdn3 seln3 phi2 en3 enb3 vdd vss switches_drive
xdn4 seln4 phi2 en4 enb4 vdd vss switches_drive
xdn5 seln5 phi2 en5 enb5 vdd vss switches_drive
xdn6 seln6 phi2 en6 enb6 vdd vss switches_drive
xdn7 seln7 phi2 en7 enb7 vdd vss switches_drive
xdn8 seln8 phi2 en8 enb8 vdd vss switches_drive
xdcm1 selcm1 phi2 ecm1 ecmb1 vdd vss switches_drive
xdcm2 selcm2 phi2 ecm2 ecmb2 vdd vss switches_drive
xdcm3 selcm3 phi2 ecm3 ecmb3 vdd vss switches_drive
xdcm4 selcm4 phi2 ecm4 ecmb4 vdd vss switches_drive
xdcm5 selcm5 phi2 ecm5 ecmb5 vdd vss switches_drive
xdcm6 selcm6 phi2 ecm6 ecmb6 vdd vss switches_drive
xdcm7 selcm7 phi2 ecm7 ecmb7 vdd vss switches_drive
xdcm8 selcm8 phi2 ecm8 ecmb8 vdd vss switches_drive

* feedback: bottom plate to the OTA output of its side
xfbp1 botp1 outp efb1 efbb1 vdd vss switches_tgfb
xfbp2 botp2 outp efb2 efbb2 vdd vss switches_tgfb
xfbp3 botp3 outp efb3 efbb3 vdd vss switches_tgfb
xfbp4 botp4 outp efb4 efbb4 vdd vss switches_tgfb
xfbp5 botp5 outp efb5 efbb5 vdd vss switches_tgfb
xfbp6 botp6 outp efb6 efbb6 vdd vss switches_tgfb
xfbp7 botp7 outp efb7 efbb7 vdd vss switches_tgfb
xfbp8 botp8 outp efb8 efbb8 vdd vss switches_tgfb
xfbn1 botn1 outn efb1 efbb1 vdd vss switches_tgfb
xfbn2 botn2 outn efb2 efbb2 vdd vss switches_tgfb
xfbn3 botn3 outn efb3 efbb3 vdd vss switches_tgfb
xfbn4 botn4 outn efb4 efbb4 vdd vss switches_tgfb
xfbn5 botn5 outn efb5 efbb5 vdd vss switches_tgfb
xfbn6 botn6 outn efb6 efbb6 vdd vss switches_tgfb
xfbn7 botn7 outn efb7 efbb7 vdd vss switches_tgfb
xfbn8 botn8 outn efb8 efbb8 vdd vss switches_tgfb

* +vref: side p to vrefp, side n to vrefn
xpp1 botp1 vrefp ep1 epb1 vdd vss switches_tghi
xpp2 botp2 vrefp ep2 epb2 vdd vss switches_tghi
xpp3 botp3 vrefp ep3 epb3 vdd vss switches_tghi
xpp4 botp4 vrefp ep4 epb4 vdd vss switches_tghi
xpp5 botp5 vrefp ep5 epb5 vdd vss switches_tghi
xpp6 botp6 vrefp ep6 epb6 vdd vss switches_tghi
xpp7 botp7 vrefp ep7 epb7 vdd vss switches_tghi
xpp8 botp8 vrefp ep8 epb8 vdd vss switches_tghi
xpn1 botn1 vrefn ep1 epb1 vdd vss switches_tglo
xpn2 botn2 vrefn ep2 epb2 vdd vss switches_tglo
xpn3 botn3 vrefn ep3 epb3 vdd vss switches_tglo
xpn4 botn4 vrefn ep4 epb4 vdd vss switches_tglo
xpn5 botn5 vrefn ep5 epb5 vdd vss switches_tglo
xpn6 botn6 vrefn ep6 epb6 vdd vss switches_tglo
xpn7 botn7 vrefn ep7 epb7 vdd vss switches_tglo
xpn8 botn8 vrefn ep8 epb8 vdd vss switches_tglo

* -vref: side p to vrefn, side n to vrefp
xnp1 botp1 vrefn en1 enb1 vdd vss switches_tglo
xnp2 botp2 vrefn en2 enb2 vdd vss switches_tglo
xnp3 botp3 vrefn en3 enb3 vdd vss switches_tglo
xnp4 botp4 vrefn en4 enb4 vdd vss switches_tglo
xnp5 botp5 vrefn en5 enb5 vdd vss switches_tglo
xnp6 botp6 vrefn en6 enb6 vdd vss switches_tglo
xnp7 botp7 vrefn en7 enb7 vdd vss switches_tglo
xnp8 botp8 vrefn en8 enb8 vdd vss switches_tglo
xnn1 botn1 vrefp en1 enb1 vdd vss switches_tghi
xnn2 botn2 vrefp en2 enb2 vdd vss switches_tghi
xnn3 botn3 vrefp en3 enb3 vdd vss switches_tghi
xnn4 botn4 vrefp en4 enb4 vdd vss switches_tghi
xnn5 botn5 vrefp en5 enb5 vdd vss switches_tghi
xnn6 botn6 vrefp en6 enb6 vdd vss switches_tghi
xnn7 botn7 vrefp en7 enb7 vdd vss switches_tghi
xnn8 botn8 vrefp en8 enb8 vdd vss switches_tghi

* common mode: both sides to vcm
xcmp1 botp1 vcm ecm1 ecmb1 vdd vss switches_tgmid
xcmp2 botp2 vcm ecm2 ecmb2 vdd vss switches_tgmid
xcmp3 botp3 vcm ecm3 ecmb3 vdd vss switches_tgmid
xcmp4 botp4 vcm ecm4 ecmb4 vdd vss switches_tgmid
xcmp5 botp5 vcm ecm5 ecmb5 vdd vss switches_tgmid
xcmp6 botp6 vcm ecm6 ecmb6 vdd vss switches_tgmid
xcmp7 botp7 vcm ecm7 ecmb7 vdd vss switches_tgmid
xcmp8 botp8 vcm ecm8 ecmb8 vdd vss switches_tgmid
xcmn1 botn1 vcm ecm1 ecmb1 vdd vss switches_tgmid
xcmn2 botn2 vcm ecm2 ecmb2 vdd vss switches_tgmid
xcmn3 botn3 vcm ecm3 ecmb3 vdd vss switches_tgmid
xcmn4 botn4 vcm ecm4 ecmb4 vdd vss switches_tgmid
xcmn5 botn5 vcm ecm5 ecmb5 vdd vss switches_tgmid
xcmn6 botn6 vcm ecm6 ecmb6 vdd vss switches_tgmid
xcmn7 botn7 vcm ecm7 ecmb7 vdd vss switches_tgmid
xcmn8 botn8 vcm ecm8 ecmb8 vdd vss switches_tgmid

.ends switches
