* bench_clock: the bench's stand-in for vco and nov around the core (a test fixture, not IP)
* ph counts clock cycles from run (1 F integrates the frequency and is emptied while run
* is low). The clock follows vctrl with the transistor vco's gain at 2f (200 kHz at
* 0.75 V, 3 /V), halved as nov does.
* The phases follow nov's: 1 ns edges, and a gap set as nov_delay sets it, a starved unit
* from vbn discharging y until xzp turns on: gap = 6.2 ns + 4.28 fF * vsg / i, from a copy
* of that unit and of xzp as a diode (keep their sizes with blocks/nov.sp). The two constants
* are fitted to nov's gap; the gap follows it within 5.5 ns at the sign-off, FET and crossing
* corners. The locked frequency moves by about -0.42 % per 1 % of phi1's duty.
* While run is low both phases are on, as in nov. The phases drive the top level's wire loads
* directly: behind 1 kohm those made a 12 ps RC on which the trapezoidal rule rang after each
* edge, and the core-level benches ran 70 % longer. The vctrl load is the vco's tuning device
* with its degeneration.
* The expressions stay inline: with on, f and sin(2 pi ph) as nodes of their own, trim took
* five times the Newton iterations.

.subckt bench_clock vdd vss run vbn vctrl ph phi1 phi1b phi2 phi2b
bph vss ph i = 100k * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75)) * (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05))
cph ph vss 1
brst ph vss i = v(ph, vss) * (0.5 - 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05))

* gap replica
xgp gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn gd vbn gs vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgi gs vss 0
* the unit's current, 1 V a 100 nA, averaged over 1 us: the trapezoidal rule makes its
* capacitive part alternate from step to step, by tens of percent at some corners
fi vss ia vgi 1
ria ia vss 10meg
cia ia vss 0.1p
* gap in ns, also averaged: unfiltered, its jumps while bias starts stopped the solver (time
* step too small)
bgap gap vss v = min(6.2 + 42.8 * v(vdd, gd) / max(v(ia, vss), 0.01), 1000)
rgap gap gapa 1meg
cgapa gapa vss 1p

* phases: off while |sin(2 pi ph)| < sin(pi f gap), edges 1 ns
bp1 phi1 vss v = v(vdd, vss) * (1 - (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05)) * (0.5 - 0.5 * tanh((sin(6.283185 * v(ph, vss)) - sin(min(3.14159e-4 * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75)) * v(gapa, vss), 1))) / (2.85e-4 * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75))))))
bp2 phi2 vss v = v(vdd, vss) * (1 - (0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05)) * (0.5 - 0.5 * tanh((-sin(6.283185 * v(ph, vss)) - sin(min(3.14159e-4 * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75)) * v(gapa, vss), 1))) / (2.85e-4 * max(0.1, 1 + 3 * (v(vctrl, vss) - 0.75))))))
bp1b phi1b vss v = v(vdd, vss) - v(phi1, vss)
bp2b phi2b vss v = v(vdd, vss) - v(phi2, vss)
cw1 phi1 vss 10f
cw1b phi1b vss 10f
cw2 phi2 vss 10f
cw2b phi2b vss 10f

* the switch conducts nothing: ngspice limits the time step as a switch's control nears its
* threshold, so a time point falls within 4 ns of each gap's middle. Without it the benches'
* 200 ns steps ran from one phase to the other across the gap. Held off the threshold while
* run is low.
bgd g vss v = 20 * sin(6.283185 * v(ph, vss)) - 0.5 + 0.5 * tanh((v(run, vss) - 0.5 * v(vdd, vss)) / 0.05)
sgd x vss g vss bench_clock_guard
.model bench_clock_guard sw vt=0 vh=10m

xtune vdd vctrl vtune vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdeg vtune vss vss sky130_fd_pr__res_high_po w=0.35 l=4800
.ends bench_clock
