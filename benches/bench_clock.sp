* bench_clock: the bench's stand-in for vco and nov around the core (a test fixture, not IP)
* ph counts clock cycles from run (1 F integrates the frequency and is emptied while run
* is low). The clock follows vctrl with the transistor vco's gain at 2f (200 kHz at
* 0.75 V, 3 /V), halved as nov does.
* While run is low both phases are on, as in nov. Phases leave through 1 kohm with
* about 30 ns edges and 190 ns of non-overlap, onto the top level's wire loads.
* The vctrl load is the vco's tuning device with its degeneration.

.subckt bench_clock vdd vss run vctrl ph phi1 phi1b phi2 phi2b
bph vss ph i = 100k * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75)) * (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05))
cph ph vss 1
brst ph vss i = v(ph, vss) * (0.5 - 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05))

bp1 p1 vss v = v(vdd, vss) * (1 - (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05)) * (0.5 - 0.5 * tanh((sin(6.283185 * v(ph, vss)) - 0.06) / 0.01)))
bp2 p2 vss v = v(vdd, vss) * (1 - (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05)) * (0.5 - 0.5 * tanh((-sin(6.283185 * v(ph, vss)) - 0.06) / 0.01)))
bp1b p1b vss v = v(vdd, vss) - v(p1, vss)
bp2b p2b vss v = v(vdd, vss) - v(p2, vss)
r1 p1 phi1 1k
r1b p1b phi1b 1k
r2 p2 phi2 1k
r2b p2b phi2b 1k
cw1 phi1 vss 10f
cw1b phi1b vss 10f
cw2 phi2 vss 10f
cw2b phi2b vss 10f

xtune vdd vctrl vtune vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdeg vtune vss vss sky130_fd_pr__res_high_po w=0.35 l=4800
.ends bench_clock
