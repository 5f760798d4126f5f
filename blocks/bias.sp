.subckt bias vdd vss run vbp vbn itc bias_ok
* itc: temperature- and corner-compensation current into the r branch (vr), about 17 % of its
* current (see the itc section)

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

* reference resistor, 3.4 Mohm in four segments: nine fingers share it at 3.1 nA each,
* the eight above and the sense finger
xr1 vs r1 vss sky130_fd_pr__res_high_po w=0.35 l=905
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=905
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=905
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=905

* start-up kick, while okb is high
* vbn: (vdd - kd)/R into seven short diodes, so vbn is held within 8 mV of its final level at
* the corners; the resistor tracks the reference one (a transistor source moved the level from
* 0.35 to 1.1 of the final current). The level still rises with vdd: after run the unit
* current overshoots its final value by a few percent at 1.98 V and 0 C.
xkbp kb okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkbn kb okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuen sup runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu sur kb sup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsur sur kd vss sky130_fd_pr__res_high_po w=0.35 l=2220
xsd1 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd4 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd5 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd6 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd7 kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdsw kd okb vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbp: nine fingers at kd sink from kh and ten pmos diodes absorb it, so vbp is held near its
* final level (about 0.8 of the final current) and no bare current pulls it down. w=1 like
* the units; at l=5 the corners moved the level by 30 %.
* One gate joins kh to vbp, so sink and diodes leave together (diodes first: a 2x spike).
* kd is left to decay when okb falls; pulling it down raced the switch and grounded vbn.
xsh1 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh2 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh3 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh4 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh5 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh6 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh7 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh8 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh9 kh kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse1 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse2 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse3 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse4 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse5 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse6 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse7 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse8 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse9 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse10 kh kh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshn kh okb vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp kh kb vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense: three units in series at vbp against one finger at vs, degenerated by the reference
* resistor, trips at 15 % of the final current at every corner. The kick holds the current
* at its level until then, so the trip point does not set the landing; six units (54 %)
* tripped 10 to 20 us later at 1.62 V, where the held level is lowest. w=0.5 moved the trip
* point 3x over the corners.
xsp1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 sp2 vbp sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 sense vbp sp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf sense vbn vs vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restoring stages: the okb and okc stages are starved by a mirror on the edge that needs
* the reference, so neither crowbars; the edge toward the dead state is unstarved and static
xo1p okb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1n okb sense o1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1s o1s vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* itc: two currents into vr, 17 % of the branch current at tt and 27 C. Together they fall with
* temperature, cancelling the string's +0.5e-3/K: the lvt part (8 %) by -4.9e-3/K, the hvt part
* (9 %) by -2.1e-3/K. The hvt part rises by 20 % at ss and falls by 17 % at ff (the hvt diode's
* threshold moves more than the regular outputs' in the kit's corners), which cancels the share
* of the string that follows the FET corner's poly CD (1.1 % at w = 1); the lvt part moves 9 %
* the other way. At sf and fs the hvt part falls by 4 to 6 %, so the frequency rises there by
* about 0.5 %. Sizes were chosen from a scan of the kit's devices over the five FET
* corners at 0, 27 and 70 C: keep each device's width, length and current density.
* power-down: the idle gates to their rails (left to leakage, their pA currents made the
* simulator take 1 ns steps in power-down in some netlist orders)
xtoffh hq run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoffn ta runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoffp tp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hvt part: a quarter unit into an hvt diode, three regular devices in series out
xhs1 hq vbn hs1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs2 hs1 vbn hs2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs3 hs2 vbn hs3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs4 hs3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd hq hq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho1 ho1 hq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho2 ho2 hq ho1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho3 itc hq ho2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt part: a quarter unit into a regular nmos diode, four lvt devices in series out, then a
* pmos mirror, three outputs of two in series
xts1 ta vbp ts1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts2 ts1 vbp ts2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts3 ts2 vbp ts3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts4 ts3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn ta ta vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl1 tp ta tl1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl2 tl1 ta tl2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl3 tl2 ta tl3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl4 tl3 ta vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto1a to1 tp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto1b itc tp to1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto2a to2 tp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto2b itc tp to2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto3a to3 tp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto3b itc tp to3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off: about one unit from the booster gate vbpx charges 1.25 pF, so bias_ok rises
* about 32 us after run (22 to 50 us over supply and temperature) and the vctrl preset, which
* bias_ok ends, has time to settle. The starving mirrors sit on vbpx and vbnx: on vbp and
* vbn their gate charge, moving as okd and okc swing, threw the reference out by 2 % after
* the booster left. Keepers hold okd and okc once the booster gates are gone.
xo2n okd okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2p okd okb o2s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2sa o2sa vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2sb o2s vbpx o2sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2k okd okc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd okd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xo3p okc okd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3n okc okd o3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3s o3s vbnx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3k okc bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4n bias_ok okc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4p bias_ok okc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up booster: four more degenerated halves and two more diode halves on their own
* gates vbpx and vbnx, joined to vbp and vbn until okc falls, take the loop from an 18 us
* to an 8 us time constant. They leave through switches, so none of their gate charge moves
* on vbp or vbn, and lose their resistor once bias_ok is high. A pmos header in their supply
* put their level 2 % above the reference and made a step when they left.
xbsp vbp okc vbpx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbspp vbp bias_ok vbpx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbsn vbn okc vbnx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbop boost bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbon boost bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* each copy: a unit diode, eight fingers and a dummy for the sense finger, so that nine
* fingers share each quarter of the resistor as in the main copy
xb1p4 vbpx vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2a vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2b vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2c vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2d vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2e vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2f vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2g vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2h vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1d vdd vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p4 vbpx vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2a vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2b vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2c vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2d vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2e vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2f vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2g vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2h vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2d vdd vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3p4 vbpx vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2a vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2b vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2c vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2d vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2e vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2f vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2g vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2h vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3d vdd vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p4 vbpx vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2a vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2b vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2c vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2d vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2e vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2f vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2g vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2h vbpx vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4d vdd vbnx vsx vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter of the reference resistor; the 4 um switch adds 0.3 %
xbr vsx rxb vss sky130_fd_pr__res_high_po w=0.35 l=905
xbrs rxb boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p3a b1p3a vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p3b vbnx vbpx b1p3a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1a vbnx vbnx b1n1a vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1b b1n1a vbnx vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p3a b2p3a vbpx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p3b vbnx vbpx b2p3a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1a vbnx vbnx b2n1a vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1b b2n1a vbnx vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
