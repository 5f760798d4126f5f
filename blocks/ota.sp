.subckt ota vdd vss run vbp t0 t1 t2 t3 inp inn out
* trim and run complements
xinvert0_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, low leakage
xinvert0_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert1_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert1_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert2_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert2_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert3_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert3_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_run_p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_run_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail: current is 1/(total length); t0..t2 short segments, t3 adds the boost stack,
* so the tail goes 0.43, 1, 2.16 of code 8 at codes 0, 8, 15 (9.7 nA at code 8)
* all w=1: near 1 um the current does not follow w, only 1/l
xmain1 main1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ t0 segment
xmain_short0 main1 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain2 main2 vbp main1 vdd sky130_fd_pr__pfet_01v8 w=1 l=18.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ t1 segment
xmain_short1 main2 t1b main1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain3 main3 vbp main2 vdd sky130_fd_pr__pfet_01v8 w=1 l=19.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ t2 segment
xmain4 main4 vbp main3 vdd sky130_fd_pr__pfet_01v8 w=1 l=19.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain_short2 main4 t2b main2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain5 main5 vbp main4 vdd sky130_fd_pr__pfet_01v8 w=1 l=18.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed part
xmain6 main6 vbp main5 vdd sky130_fd_pr__pfet_01v8 w=1 l=18.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain7 tail vbp main6 vdd sky130_fd_pr__pfet_01v8 w=1 l=18.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_enable boost0 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t3: x 2.33
xboost1 boost1 vbp boost0 vdd sky130_fd_pr__pfet_01v8 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ main lengths / 1.33
xboost_short0 boost1 t0b boost0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost2 boost2 vbp boost1 vdd sky130_fd_pr__pfet_01v8 w=1 l=14.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_short1 boost2 t1b boost1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost3 boost3 vbp boost2 vdd sky130_fd_pr__pfet_01v8 w=1 l=14.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost4 boost4 vbp boost3 vdd sky130_fd_pr__pfet_01v8 w=1 l=14.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_short2 boost4 t2b boost2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost5 boost5 vbp boost4 vdd sky130_fd_pr__pfet_01v8 w=1 l=13.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost6 boost6 vbp boost5 vdd sky130_fd_pr__pfet_01v8 w=1 l=13.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost7 tail vbp boost6 vdd sky130_fd_pr__pfet_01v8 w=1 l=13.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage: gbw = gm1/(2 pi cc), about 3.3 kHz
xpair_inn diode inn tail tail sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144 um2: offset sets the mismatch row
xpair_inp first inp tail tail sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144 um2, own well
xload_diode diode diode dmid vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 144 um2 as two in series
xload_diode2 dmid diode vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_out first diode omid vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 144 um2 as two in series
xload_out2 omid diode vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
xdrive out first drive vss sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vgs equals the diode's: no offset
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, gm2 0.61 uS (1/gm2 1.6 Mohm)
* run low opens the second stage, so the core's preset alone sets out
xdrive_on drive run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_on out runb source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nulling resistor, 2.5/gm2: the Miller zero moves from +24 kHz (right half plane) to -16 kHz
* (-13 kHz at ss_cold), so at the loop's crossover the OTA turns 10 deg of lag into 2 deg of
* lead; above that zero the gain from vc to vctrl levels off at 1.5 gm1/gm2 (0.12 at f, 0.08
* without it). gm2 is the unit current over n*ut, and the unit current is the reference's
* voltage over its res_high_po, so a res_high_po here holds rz*gm2 near 2.5 at every corner
xnull first mz vss sky130_fd_pr__res_high_po w=0.35 l=4090 $ 4.07 Mohm
xmiller mz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF, bottom plate on out

* preset while run low
xpreset_n first runb diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreset_p first run diode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
