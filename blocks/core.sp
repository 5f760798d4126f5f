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

* preset: a replica of the vco's tuning device and degeneration, four times its width at a
* quarter of its resistance, fed from vbp until bias_ok; eight units (200 nA, four times the
* tuning current at 2f) put the vco's own vgs and drop on vrep and charge the Miller capacitor on
* vctrl within the preset. It carries current only while the preset lasts.
xrs rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsw vrep presetb rs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrt vrep vrep vdeg vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrd vdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrgn vrep preset vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgp vrep presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends core

* nand2: y = !(a & b)
.subckt core_nand y a b vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends core_nand
