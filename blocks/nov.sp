.subckt nov vdd vss vbn en ring phi1 phi1b phi2 phi2b clk run
* ring buffered: l = 1 bounds the crowbar current on ring's slow edges
xrb1 rb ring vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb2 rb ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck vdd vss rb ck nov_inv

* divider clocks: c1 high while ring is low, c2 while it is high, never both;
* each is set by ring alone and holds no state
xcn1 vdd vss ck c2 y1 nov_nor2
xcn2 vdd vss rb c1 y2 nov_nor2
xc1a vdd vss y1 c1b nov_inv
xc1b vdd vss c1b c1 nov_inv
xc2a vdd vss y2 c2b nov_inv
xc2b vdd vss c2b c2 nov_inv

* dynamic master-slave toggle: the master samples d = !q & run while ring is low, the slave
* takes it while ring is high, so q toggles on ring's rising edge.
* Each stored level sits on a node that only an open gate can drive, so it keeps its charge
* whatever the clock nodes do between two solver time points; a cross-coupled latch there
* could settle in either state. l = 1 switches keep leakage to millivolts over a half period
* at 70 C; run low clears the slave statically.
xm0 vdd vss q runb d nov_nor2
xm1 d m c1 c1b vdd vss nov_tgl
xm2 vdd vss m mb nov_inv
xs1 mb s c2 c2b vdd vss nov_tgl
xs2 vdd vss s q nov_inv
xs3 vdd vss q qb nov_inv
xsc s run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stored charge about 20 times a switch's gate overlap
cwm m vss 10f
cws s vss 10f

* run: en low clears it only while clk and ring are both low, so a disable never cuts a clock
* pulse; en high sets it at once, since run is low only in the stopped state (cleared, ring
* parked low), where no edge can be cut. Only at power-up with en already high may the divider
* come up with q high and give one partial clk pulse before ring's first edge, while the logic
* is still reset (bias_ok comes some 30 us later). While en is high the pair is no latch: run
* is held by en through xl3, so no kick and no solver step can flip it (a cross-coupled hold
* did flip, in one 13 ns step with neither input moving, at ss, 1.62 V, 0 C, and stopped the
* ring)
xg vdd vss q ck open nov_nor2
xeni vdd vss en enb nov_inv
xl2 vdd vss enb open lb nov_nand2
xl3 vdd vss enb runb run nov_nand2
xl4 vdd vss lb run runb nov_nand2

* non-overlap: a phase rises only after the other phase has fallen and a starved delay
* has passed
xp1 vdd vss qb d2 p1 nov_nor2
xp2 vdd vss q d1 p2 nov_nor2
xd1 vdd vss vbn phi1 d1 nov_delay
xd2 vdd vss vbn phi2 d2 nov_delay
* outputs; both phases high while run low
xo1 vdd vss p1 runb phi1b nov_nor2
xo2 vdd vss p2 runb phi2b nov_nor2
xo1i vdd vss phi1b phi1 nov_inv
xo2i vdd vss phi2b phi2 nov_inv
* clock buffer
xc1 vdd vss q cb nov_inv
xc2p clk cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n clk cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov

* out follows in at once on a rising edge and about 40 ns late on a falling one
.subckt nov_delay vdd vss vbn in out
xxp x in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxn x in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* y falls on four times a reference unit (l = 5, about 100 nA) until z has turned and bypasses it;
* the unit's drain faces y, so its large channel charge stays off y
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xys y vbn ny vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyb y z ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xyn ny x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* z: a unit also bounds its crowbar current while y ramps; in pulls it down on the fast edge
xzp z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzs z vbn nz vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzn nz y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzb z in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo vdd vss z out nov_inv
.ends nov_delay

.subckt nov_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_inv

* transmission gate for the stored nodes: a b, gate of the nfet, gate of the pfet
.subckt nov_tgl a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_tgl

.subckt nov_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_nand2

.subckt nov_nor2 vdd vss a b y
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nov_nor2
