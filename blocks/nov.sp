.subckt nov vdd vss en ring phi1 phi1b phi2 phi2b clk run
* ring sharpened: l = 1 bounds the crowbar current on ring's slow edges, and the
* flop needs fast clock edges (its nand3 thresholds differ, so a slow fall can set it)
xrb1 rb ring vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb2 rb ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1 ck rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck2 ck rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* toggle flop: edge-triggered six-nand flop on ck, cleared while run is low
xf1 vdd vss n4 n2 n1 nov_nand2
xf2 vdd vss n1 run ck n2 nov_nand3
xf3 vdd vss n2 ck n4 n3 nov_nand3
xf4 vdd vss n3 run sf n4 nov_nand3
xf5 vdd vss n2 sf q nov_nand2
xf6 vdd vss q n3 run sf nov_nand3

* en latch, open only while clk and ring are both low: en then never
* meets the flop's clock edge, and a stopped clock (cleared, ring parked low)
* always passes en
xg vdd vss q ck open nov_nor2
xeni1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeni2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl1 vdd vss en open la nov_nand2
xl2 vdd vss enb open lb nov_nand2
xl3 vdd vss la runb run nov_nand2
xl4 vdd vss lb run runb nov_nand2

* non-overlap: a phase rises only after the other output has fallen, plus a delay
xp1 vdd vss sf d2 p1 nov_nor2
xp2 vdd vss q d1 p2 nov_nor2
xd1 vdd vss phi1 d1 nov_delay
xd2 vdd vss phi2 d2 nov_delay
* outputs; both phases high while run low
xo1 vdd vss p1 runb phi1b nov_nor2
xo2 vdd vss p2 runb phi2b nov_nor2
xo1p phi1 phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2p phi2 phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clock buffer
xc1p cb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n cb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p clk cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n clk cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 10 fF on each flop node, estimated wire load included: with less, ngspice's
* integration flips the flop's state between clock edges in whole-circuit runs
cwn1 n1 vss 10f
cwn2 n2 vss 10f
cwn3 n3 vss 10f
cwn4 n4 vss 10f
cwq q vss 10f
cwsf sf vss 10f
.ends nov

.subckt nov_delay vdd vss in out
* gap about 0.5 ns only: a 20 to 200 ns gap needs a bias line
xap x in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan x in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp out x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_delay

.subckt nov_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_nand2

.subckt nov_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_nand3

.subckt nov_nor2 vdd vss a b y
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_nor2
