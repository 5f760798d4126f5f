* rcnet: matched branch sources, trimmed res_high_po string, switched Cs

.subckt rcnet vdd vss run vbp vr phi1 phi1b phi2 phi2b t0 t1 t2 t3 vtap vc

* matched branch sources; the fifth port (itc) is vr, where the
* temperature-compensation current joins the resistor branch
* eight strings of two w = 1 l = 20 units each (100 nA): 320 um2 a branch, because
* the branches' mismatch sets most of the frequency error; repeated w = 1 fingers,
* since narrow-width effects make a wider device no multiple of the unit
xmr1a mr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1b vr vbp mr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2a mr2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2b vr vbp mr2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3a mr3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3b vr vbp mr3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4a mr4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4b vr vbp mr4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr5a mr5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr5b vr vbp mr5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr6a mr6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr6b vr vbp mr6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr7a mr7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr7b vr vbp mr7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr8a mr8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr8b vr vbp mr8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1a mc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1b vc vbp mc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2a mc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2b vc vbp mc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3a mc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3b vc vbp mc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4a mc4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4b vc vbp mc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5a mc5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5b vc vbp mc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6a mc6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6b vc vbp mc6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7a mc7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7b vc vbp mc7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8a mc8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8b vc vbp mc8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resistor string, w = 0.35
* taps at R8*1.037^(8-code) above ground, R8 = 2.03 Mohm/(1 + itc/I) = 1.91 Mohm, with
* itc/I = 0.062 at tt and 27 C (read from the locked frequency); 995 ohm/um body, 480 ohm a head
* each segment is two series halves, the two columns the layout draws, so their four heads are
* simulated: a half is l/2 - 0.483 um of the one-piece length l
* the bottom 16 units (92.6 kohm each) form R(15)
xrt0a vr rt0m vss sky130_fd_pr__res_high_po w=0.35 l=44.872
xrt0b rt0m tap1 vss sky130_fd_pr__res_high_po w=0.35 l=44.872
xrt1a tap1 rt1m vss sky130_fd_pr__res_high_po w=0.35 l=43.237
xrt1b rt1m tap2 vss sky130_fd_pr__res_high_po w=0.35 l=43.237
xrt2a tap2 rt2m vss sky130_fd_pr__res_high_po w=0.35 l=41.662
xrt2b rt2m tap3 vss sky130_fd_pr__res_high_po w=0.35 l=41.662
xrt3a tap3 rt3m vss sky130_fd_pr__res_high_po w=0.35 l=40.142
xrt3b rt3m tap4 vss sky130_fd_pr__res_high_po w=0.35 l=40.142
xrt4a tap4 rt4m vss sky130_fd_pr__res_high_po w=0.35 l=38.677
xrt4b rt4m tap5 vss sky130_fd_pr__res_high_po w=0.35 l=38.677
xrt5a tap5 rt5m vss sky130_fd_pr__res_high_po w=0.35 l=37.262
xrt5b rt5m tap6 vss sky130_fd_pr__res_high_po w=0.35 l=37.262
xrt6a tap6 rt6m vss sky130_fd_pr__res_high_po w=0.35 l=35.897
xrt6b rt6m tap7 vss sky130_fd_pr__res_high_po w=0.35 l=35.897
xrt7a tap7 rt7m vss sky130_fd_pr__res_high_po w=0.35 l=34.582
xrt7b rt7m tap8 vss sky130_fd_pr__res_high_po w=0.35 l=34.582
xrt8a tap8 rt8m vss sky130_fd_pr__res_high_po w=0.35 l=33.312
xrt8b rt8m tap9 vss sky130_fd_pr__res_high_po w=0.35 l=33.312
xrt9a tap9 rt9m vss sky130_fd_pr__res_high_po w=0.35 l=32.092
xrt9b rt9m tap10 vss sky130_fd_pr__res_high_po w=0.35 l=32.092
xrt10a tap10 rt10m vss sky130_fd_pr__res_high_po w=0.35 l=30.912
xrt10b rt10m tap11 vss sky130_fd_pr__res_high_po w=0.35 l=30.912
xrt11a tap11 rt11m vss sky130_fd_pr__res_high_po w=0.35 l=29.772
xrt11b rt11m tap12 vss sky130_fd_pr__res_high_po w=0.35 l=29.772
xrt12a tap12 rt12m vss sky130_fd_pr__res_high_po w=0.35 l=28.677
xrt12b rt12m tap13 vss sky130_fd_pr__res_high_po w=0.35 l=28.677
xrt13a tap13 rt13m vss sky130_fd_pr__res_high_po w=0.35 l=27.622
xrt13b rt13m tap14 vss sky130_fd_pr__res_high_po w=0.35 l=27.622
xrt14a tap14 rt14m vss sky130_fd_pr__res_high_po w=0.35 l=26.602
xrt14b rt14m tap15 vss sky130_fd_pr__res_high_po w=0.35 l=26.602
xru1a tap15 ru1m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru1b ru1m u1 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru2a u1 ru2m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru2b ru2m u2 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru3a u2 ru3m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru3b ru3m u3 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru4a u3 ru4m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru4b ru4m u4 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru5a u4 ru5m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru5b ru5m u5 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru6a u5 ru6m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru6b ru6m u6 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru7a u6 ru7m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru7b ru7m u7 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru8a u7 ru8m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru8b ru8m u8 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru9a u8 ru9m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru9b ru9m u9 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru10a u9 ru10m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru10b ru10m u10 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru11a u10 ru11m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru11b ru11m u11 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru12a u11 ru12m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru12b ru12m u12 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru13a u12 ru13m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru13b ru13m u13 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru14a u13 ru14m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru14b ru14m u14 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru15a u14 ru15m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru15b ru15m u15 vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru16a u15 ru16m vss sky130_fd_pr__res_high_po w=0.35 l=45.592
xru16b ru16m vss vss sky130_fd_pr__res_high_po w=0.35 l=45.592

* trim and run complements, static: long L for low leakage
xit0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap mux, 4-level transmission-gate tree, code = t3 t2 t1 t0
* it carries no current, so on-resistance sets nothing; L = 0.5 for low leakage
xa0 vr a0 t0b t0 vdd vss rcnet_tg
xa1 tap1 a0 t0 t0b vdd vss rcnet_tg
xa2 tap2 a1 t0b t0 vdd vss rcnet_tg
xa3 tap3 a1 t0 t0b vdd vss rcnet_tg
xa4 tap4 a2 t0b t0 vdd vss rcnet_tg
xa5 tap5 a2 t0 t0b vdd vss rcnet_tg
xa6 tap6 a3 t0b t0 vdd vss rcnet_tg
xa7 tap7 a3 t0 t0b vdd vss rcnet_tg
xa8 tap8 a4 t0b t0 vdd vss rcnet_tg
xa9 tap9 a4 t0 t0b vdd vss rcnet_tg
xa10 tap10 a5 t0b t0 vdd vss rcnet_tg
xa11 tap11 a5 t0 t0b vdd vss rcnet_tg
xa12 tap12 a6 t0b t0 vdd vss rcnet_tg
xa13 tap13 a6 t0 t0b vdd vss rcnet_tg
xa14 tap14 a7 t0b t0 vdd vss rcnet_tg
xa15 tap15 a7 t0 t0b vdd vss rcnet_tg
xb0 a0 b0 t1b t1 vdd vss rcnet_tg
xb1 a1 b0 t1 t1b vdd vss rcnet_tg
xb2 a2 b1 t1b t1 vdd vss rcnet_tg
xb3 a3 b1 t1 t1b vdd vss rcnet_tg
xb4 a4 b2 t1b t1 vdd vss rcnet_tg
xb5 a5 b2 t1 t1b vdd vss rcnet_tg
xb6 a6 b3 t1b t1 vdd vss rcnet_tg
xb7 a7 b3 t1 t1b vdd vss rcnet_tg
xc0 b0 c0 t2b t2 vdd vss rcnet_tg
xc1 b1 c0 t2 t2b vdd vss rcnet_tg
xc2 b2 c1 t2b t2 vdd vss rcnet_tg
xc3 b3 c1 t2 t2b vdd vss rcnet_tg
xd0 c0 vtap t3b t3 vdd vss rcnet_tg
xd1 c1 vtap t3 t3b vdd vss rcnet_tg

* sampled capacitor, 49.57 x 49.57 um (4.94 pF), bottom plate grounded: with the drawn core's
* wiring on cs (about 50 fF) it lands at code 8 where 50 x 50 um did on the schematic, which
* the extracted core ran 1.7 % slow
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=49.57 l=49.57
xs1n vc phi1 cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p vc phi1b cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n cs phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p cs phi2b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors, 2 x Cs each (10.1 pF): vc moves by a third of its error a cycle,
* a pole at 0.41 f/(2 pi) = 6.5 kHz, and the tap matches it
xcfc vc vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcft vtap vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* power-down: vr to ground (Cs and vc are emptied by phi1 and phi2 both on)
xgr vr runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rcnet

* transmission gate: a b, gate of the nfet, gate of the pfet
.subckt rcnet_tg a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rcnet_tg
