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
* itc/I = 0.062 at tt and 27 C (read from the locked frequency); 995 ohm/um body, 713 ohm head
* the bottom 16 units (92.6 kohm each) form R(15)
xrt0 vr tap1 vss sky130_fd_pr__res_high_po w=0.35 l=90.71
xrt1 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=87.44
xrt2 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=84.29
xrt3 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=81.25
xrt4 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=78.32
xrt5 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=75.49
xrt6 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=72.76
xrt7 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=70.13
xrt8 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=67.59
xrt9 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=65.15
xrt10 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=62.79
xrt11 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=60.51
xrt12 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=58.32
xrt13 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrt14 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=54.17
xru1 tap15 u1 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru2 u1 u2 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru3 u2 u3 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru4 u3 u4 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru5 u4 u5 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru6 u5 u6 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru7 u6 u7 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru8 u7 u8 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru9 u8 u9 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru10 u9 u10 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru11 u10 u11 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru12 u11 u12 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru13 u12 u13 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru14 u13 u14 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru15 u14 u15 vss sky130_fd_pr__res_high_po w=0.35 l=92.15
xru16 u15 vss vss sky130_fd_pr__res_high_po w=0.35 l=92.15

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

* sampled capacitor, 50 x 50 um (5.03 pF), bottom plate grounded
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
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

* wire loads (estimated; dropped once drawn)
cwvc vc vss 20f
cwvt vtap vss 20f
cwvr vr vss 20f
.ends rcnet

* transmission gate: a b, gate of the nfet, gate of the pfet
.subckt rcnet_tg a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rcnet_tg
