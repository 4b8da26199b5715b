* comparator: StrongARM with reference pair, capacitive trim and cal mux

.subckt comparator inp inn refp refn clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* clock buffers
xmk1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ opens the gate samplers one delay after clk
xmk1p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ opens the gate samplers one delay after clk
xmk2n ckd ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives tail, resets and 4 x 5 fF boost caps
xmk2p ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives tail, resets and 4 x 5 fF boost caps

* cal select
xmcn calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static
xmcp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static

* input mux: signal in conversion, taps in cal mode
xmsan inp calb mp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one size in every path into the samplers
xmsap inp cal mp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one size in every path into the samplers
xmsbn inn calb mn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa
xmsbp inn cal mn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa
xmran refp cal mp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa: cal mode sees the conversion path
xmrap refp calb mp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa: cal mode sees the conversion path
xmrbn refn cal mn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa
xmrbp refn calb mn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa

* tap path replicas, always on
xmtan refp vdd rp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmsa: both pairs see one source impedance
xmtap refp vss rp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmsa: both pairs see one source impedance
xmtbn refn vdd rn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as xmta
xmtbp refn vss rn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xmta

* gate samplers: they open at the clock's rise, so the decision's kickback reaches neither the shared inputs nor the ladder
xmgan mp ckb gp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum: their injection splits by source impedance
xmgap mp clk gp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ near minimum: their injection splits by source impedance
xmgbn mn ckb gn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga
xmgbp mn clk gn vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga
xmgcn rp ckb hp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga
xmgcp rp clk hp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga
xmgdn rn ckb hn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xmga
xmgdp rn clk hn vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmga

* gate boost: the rising ckd lifts the four sampled gates alike, for overdrive at ss_cold
xcba gp ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbb gn ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbc hp ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate
xcbd hn ckd cap_cmim w=1.8u l=1.8u $ about 5 fF a gate

* input pairs, each device its own line
xm1 xp gp tail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1 um2 a device for matching
xm2 xn gn tail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1
xm3 xp hn tail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1
xm4 xn hp tail vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as xm1

* tail
xmt tail ckd vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sets the x-node discharge, so the decision time at ss_cold

* latch
xm5 ap an xp vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ regeneration near mid-rail at ss_cold, 1.08 V
xm6 an ap xn vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5
xm7 ap an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5
xm8 an ap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as xm5

* reset
xm9 ap ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm10 an ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm11 xp ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long
xm12 xn ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge only; the reset phase is long

* bank drivers: width in proportion to the bit, so every unit sees one RC
xmd0n tb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1 unit
xmd0p tb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 1 unit
xme0n tt0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1 unit
xme0p tt0 tb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 1 unit
xmd1n tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units
xmd1p tb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units
xme1n tt1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units
xme1p tt1 tb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units
xmd2n tb2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 units
xmd2p tb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 4 units
xme2n tt2 tb2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 units
xme2p tt2 tb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 4 units
xmd3n tb3 trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 8 units
xmd3p tb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 8 units
xme3n tt3 tb3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 8 units
xme3p tt3 tb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 8 units
xmd4n tb4 trim4 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 16 units
xmd4p tb4 trim4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 16 units
xme4n tt4 tb4 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 16 units
xme4p tt4 tb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 16 units
xmd5n tb5 trim5 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 32 units
xmd5p tb5 trim5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 32 units
xme5n tt5 tb5 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 32 units
xme5p tt5 tb5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 32 units
xmef tf vdd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ gives the fixed unit a one-unit driver resistance

* trim bank on xp: a unit is inverted when its bit is high
xcp0 tb0 xp tb0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1 unit of 0.15 x 0.13 um
xcp1 tb1 xp tb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units of 0.15 x 0.13 um
xcp2 tb2 xp tb2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 units of 0.15 x 0.13 um
xcp3 tb3 xp tb3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 8 units of 0.15 x 0.13 um
xcp4 tb4 xp tb4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 16 units of 0.15 x 0.13 um
xcp5 tb5 xp tb5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 32 units of 0.15 x 0.13 um

* trim bank on xn: a unit is inverted when its bit is low; one fixed unit makes code 32 balanced
xcn0 tt0 xn tt0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1 unit
xcn1 tt1 xn tt1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 2 units
xcn2 tt2 xn tt2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 units
xcn3 tt3 xn tt3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 8 units
xcn4 tt4 xn tt4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 16 units
xcn5 tt5 xn tt5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 32 units
xcnf tf xn tf vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ fixed unit

* SR latch: the latch inputs sit at the bottom of each stack, so their load does not depend on the state
xmq1 q ap vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ light load on the latch nodes
xmq2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmq3 q qb sq vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmq4 sq ap vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmb1 qb an vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmb2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmb3 qb q sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
xmb4 sb an vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as xmq1
.ends comparator
