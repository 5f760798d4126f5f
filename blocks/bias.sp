.subckt bias vdd vss run vbp vbn itc bias_ok
* itc: no device inside in this first cut, so no compensation current flows on it.

* run inverter
xrni runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down: vbp to vdd, vbn and sense to vss
xoffp vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffn vbn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffs sense runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit diode, 25 nA: vbp is the unit gate
xp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units in series, half current to the nmos diode
xp3a p3a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b vbn vbp p3a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos diode: two units in series at half current, so vbn is the unit gate
xn1a vbn vbn n1a vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b n1a vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated side: eight units, w/l 32x the diode's at twice its current
* l=10 keeps vbn light
xn2a vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2e vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2f vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2g vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2h vbp vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference resistor, 3.83 Mohm in four segments
xr1 vs r1 vss sky130_fd_pr__res_high_po w=0.35 l=1030
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=1030
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=1030
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1030

* start-up: moves charge from vbp into vbn while okb is high
* it carries nothing once the reference runs (okb low)
xsu vbp okb su vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuen su run vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense: four units against a small pull-down, six narrow units in series
* four units flip it early, before the kick overshoots vbn
xspa sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspc sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspd sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off device: its leakage holds sense low while the reference is dead
xsk sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsna sense vbn sna vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsnb sna vbn snb vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsnc snb vbn snc vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsnd snc vbn snd vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsne snd vbn sne vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsnf sne vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* restoring stages: each is starved by a mirror on the edge that needs the reference,
* so neither crowbars; the edge toward the dead state is unstarved and static
xo1p okb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1n okb sense o1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1s o1s vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n okd okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2p okd okb o2s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2s o2s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off: one unit into 1 pF delays bias_ok by about 40 us, so that the
* vctrl preset, which bias_ok ends, runs on a settled reference and has time to settle
xcd okd vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xo3p okc okd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3n okc okd o3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3s o3s vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4n bias_ok okc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4p bias_ok okc o4s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4s o4s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
