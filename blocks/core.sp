* core: rcnet and the integrating OTA, with the vctrl preset

.subckt core vdd vss run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl
xrc vdd vss run vbp itc phi1 phi1b phi2 phi2b t0 t1 t2 t3 vtap vc rcnet
xota vdd vss loop vbp t0 t1 t2 t3 vc vtap vctrl ota

* mode logic, static: long L for low leakage
* loop = run & bias_ok, preset = run & !bias_ok
xi1n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n okb bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p okb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 loopb run bias_ok vdd vss core_nand
xi3n loop loopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p loop loopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 presetb run okb vdd vss core_nand
xi4n preset presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down grounds vctrl
xgv vctrl runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset: two replicas of the vco's tuning device and degeneration, fed from vbp
* until bias_ok; four units (100 nA, twice the tuning current at 2f) let them
* charge the Miller capacitor on vctrl within the preset
xrs1 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsw vrep presetb rs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrt1 vrep vrep vdeg1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd1 vdeg1 vss vss sky130_fd_pr__res_high_po w=0.35 l=4800
xrt2 vrep vrep vdeg2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd2 vdeg2 vss vss sky130_fd_pr__res_high_po w=0.35 l=4800
xrg vrep vctrl preset presetb vdd vss rcnet_tg

.ends core

* nand2: y = !(a & b)
.subckt core_nand y a b vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends core_nand
