# turtle-tick

turtle-tick is an always-on 100 kHz clock for the sleep timer and housekeeping logic of a
power-management chip in SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 70 C and is
specified under 1 uA. A frequency-locked loop makes a switched MIM capacitor draw the same
current as a resistor at the same voltage, so the period is set by R and C alone:

    f = K / ((1 + itc / I) * R_tap * Cs)      R_tap = 1.740 Mohm at code 8, Cs = 4.99 pF

Two matched PMOS sources of I = 100 nA feed the res_high_po string (node vr, tapped by the trim
into vtap) and the sampled node vc, from which Cs takes Cs * V(vc) once a cycle. bias adds itc
(about 0.17 I at tt and 27 C, the design estimate blocks/rstring.py uses, not a measured figure) to the string's current: its slope cancels the resistor's
temperature coefficient, and its FET-corner dependence cancels the string's, since the kit's
combined models move res_high_po's width with the FET corner's poly CD. K = 1.019 is the sampled
loop's correction, measured on the whole circuit at tt (osc, 100.33 kHz, runs S1 and Z); blocks/rstring.py types out the string
from these figures. The OTA integrates
V(vc) - V(vtap) into vctrl, the vco runs at twice the clock, and nov divides it by two into the
non-overlapping phases that switch Cs.

```
 en --->+--------------+ run ---------------+-------------------+------------------+
        | nov: latch   |                    |                   |                  |
 +------+--+ vbp,vbn  +v--------------------v--+  vctrl   +------v-----+  ring   +-+----------------+
 |  bias   +--------->| core = rcnet + ota      +--------->|    vco     +-------->| nov: /2, phi1/2 +-- clk --+
 | beta    | bias_ok  | R string, 16-tap mux,   |          | 5 starved  |  (2f)   | + clock buffer  |         |
 | mult.   +--------->| Cs, TG switches, OTA    |<---------+ stages     |         +-----------------+         |
 +----+----+          +----------^--------------+ phi1, phi2 (both polarities)                              |
      | bias_ok         trim[3:0]                                                 +-----------+             |
      +-------------------------------------------------------------------------->| tick_ctrl |<------------+
                                                                                  | (logic)   +--> clk_out, ready
                                                                                  +-----------+
```

## Results

The datasheet (docs/datasheet.md) holds every row at each corner with its source, the model,
the start-up and logic figures, current by block, a noise estimate, area and plots. Its main
figures, from run Z, the CI run of 27 December 2026 (`.ci/run` in a clean clone of 9b99daf:
`signoff run` on signoff/turtle_tick.toml with its options, trapezoidal, reltol 3.3e-4, chgtol
1e-16, abstol 1e-14, and beside it on signoff/core.toml and signoff/fetcorners.toml), the core as
drawn and extracted, the other blocks as schematics, trim code 8 unless a row says otherwise.
Run Z had tick_ctrl before its power-up mend; the ready row is from run L1, the osc bench at the
three corners on the mended logic (docs/datasheet.md names runs L1 to L3):

| figure | tt, 1.8 V, 27 C | ss_cold, 1.62 V, 0 C | ff_hot, 1.98 V, 70 C | limit |
|---|---|---|---|---|
| frequency | 100.33 kHz | 77.98 kHz | 131.99 kHz | 98 to 102 kHz at tt; 70 to 150 kHz |
| supply current, locked (tick_ctrl's pins on clk; its cells' own current not simulated) | 0.474 uA | 0.365 uA | 0.697 uA | 1.0 uA at tt (0.5 uA stretch, not met: fails once tick_ctrl's own cell current, which osc leaves out, is counted) |
| start-up, worst of supply ramp and re-enable | 11 cycles | 20 cycles | 19 cycles | 50 cycles |
| ready, clk_out's first edge (cycles from en, supply ramp with en high and re-enable; run L1) | 48, 49 | 48, 49 | 48, 49 | 48, by 50 |
| divide errors | 0 | 0 | 0 | 0 |
| phase gap, lower bound from the samples (run L1) | -14.3 ns (open) | -25.1 ns (open) | -13.8 ns (open) | at least 10 ns |
| loop phase margin | 82.3 deg | 71.5 deg | 119.3 deg, the tones' scatter, not the loop's margin | 50 deg |
| OTA phase margin | 93.8 deg | 94.3 deg | 93.2 deg | 55 deg |
| reference settling | 28.4 us | 35.7 us | 24.5 us | 50 us |
| line shift, 1.62 to 1.98 V, at 0 C and 70 C | 0.170, 0.112 % | 0.206, 0.188 % | 0.121, 0.086 % | 0.5 % |
| temperature shift, 0 to 70 C | 0.50 % | 0.59 % | 0.73 % | 3 % |
| best trim code's error, smallest step | 0.34 %, 3.79 % | 1.52 %, 3.80 % | 1.46 %, 3.81 % | 2 %, above 0 |
| mismatch, sigma of 30 samples | 0.99 % | | | 1.5 % |
| model against the transistors, code 11 | 0.015 % | 0.146 % | 0.078 % | 2 % |

At fixed R and C (res and cap nominal, 1.8 V, 27 C, core and bias on the bench clock) the
frequency at code 8 reads 100.35 (tt), 100.30 (ss), 100.12 (ff), 100.85 (sf) and 100.77 kHz (fs),
within +-0.37 % of their mean, against 102.0, 107.9, 95.8, 104.6 and 99.2 kHz before the w = 1
string and the two-part itc; at the two crossings that put the frequency at its extremes (ff with
res and cap high at 1.98 V and 70 C, ss with them low at 1.62 V and 0 C) the trim's ends reach
101.22 and 98.40 kHz, 1.22 and 1.60 % beyond 100 kHz (signoff/fetcorners.toml, run Z); every
crossing in docs/corners.md keeps at least 1.22 % to spare. The logic: 0 failures in its bench
around the model and 0 in its power-up bench, 0 unknown outputs, and through the stock flow setup
slack 7897.8 ns, hold slack 0.106 ns, 0 route violations (run L3). What is not met is listed,
with its reason and best figure, in `signoff/pending`, which CI prints; the phase gap cannot be
resolved in the whole circuit at CI's options (nov alone: 44.5, 62.6 and 30.3 ns). The crossings
are in docs/corners.md, the simulation cost and the solver studies in docs/simulation.md.

## Drawn core

![core layout](docs/core_layout.png)

`make layout` draws the core (rcnet, the OTA and the vctrl preset: 276 devices) with one
klayout.db script, layout/core.py, into build/layout/core.gds: 274.7 x 139.3 um, 0.0383 mm2
(signoff's core.area_um2 38,260 um2 in run Z), within the 0.045 mm2 that the architecture allows the
core with a wider string, above its first aim of 0.03 mm2 (listed). From the bottom: the
res_high_po array (the string's 128 w = 1 columns, the OTA's nulling resistor and the preset's
degeneration in w = 0.35 columns, both ends of every resistor at the heads that face the channel
above), with the four MIM capacitors over it; a channel of metal-2 tracks, one a net; the NMOS row with the
OTA's input pair in its own n-well; a second channel; the PMOS row. The branch sources stand in
R C C R order and the input pair's eight 3 um fingers in A B B A B A A B order, so each pair
shares one centroid; the string's 17 units and 15 trimmed segments alternate along the array.
Ports are labelled on metal 2 in the top cell. `make lvs` runs KLayout's and Magic's DRC and
Magic and netgen's LVS through signoff (signoff/core.toml, kind analog); `make pex` writes Magic's
netlist and the one the benches simulate, with couplings under 1 fF lumped to ground
(layout/reduce_pex.py, 0.09 % on the frequency, docs/simulation.md). signoff/core.toml holds one
row on the core alone, the frequency at code 8 to which it locks the bench oscillator, and two
planted layout faults. `make check-heads` checks that every resistor head holds a contact, which
Magic's extraction does not see (Design failures, Missing resistor-head contact invisible to
LVS). docs/core_layout.png is written by `make layout-png` (layout/png.py).

## Logic and model

rtl/tick_ctrl.sv clears every flop while run or bias_ok is low. bias_ok is low at every
power-up, so the logic starts cleared also where en is tied high and run never falls. It counts
clk from the rise of both (two flops on clk release the counter on cycle 1), cycle 0 being clk's
first rising edge with both high, raises ready on cycle 48 and opens clk_out through the kit's
clock gate (sky130_fd_sc_hd__dlclkp_1), so clk_out's first whole pulse is cycle 49. The gate's
own clock passes an and2 with run and bias_ok, so while either is low its latch follows the
cleared ready, whatever state it came up in, and nov's partial pulse at power-up (clk high from
the supply's rise until the ring's first edge) does not reach clk_out. ready and clk_out fall at
once while run or bias_ok is low. flow/cells.sh maps it onto kit cells with Yosys (26 cells,
blocks/tick_ctrl.sp, generated), and the top level turtle_tick holds the analog top
(turtle_tick_analog: bias, core, vco, nov) and those cells. As transistors the cells need
solver steps under 5 ns at their clock edges, which the whole-circuit benches do not take
(Design failures, tick_ctrl's kit cells clocked wrongly in the whole circuit), and the logic
feeds nothing back into the analog blocks: so osc and the model bench simulate the analog top
with tick_ctrl's input pins as capacitors, and replay its clk, run and bias_ok into the same
kit-cell netlist in Icarus with the kit's Verilog models at their unit delay, from the instant
the supply reaches half its value, with every flop unknown there (benches/logicreplay.py). The
bench around the model (tests/logic/tb_tick_ctrl.sv: enable, disable at each clock level,
re-enable at code 15, dips of bias_ok and run in mid-count and after ready, glitches on en)
counts failures; the power-up bench (tests/logic/tb_powerup.sv: run high from power-up, bias_ok
late, clk high from power-up or low, from unknown and from definite flop and latch states)
counts failures of its own, and with the reset test unknown outputs; the stock flow
(flow/run.sh) routes the logic and reads its slack at the slow and fast corners with a 5 %
derate.

model/turtle_tick_model.sv is the real-number model, f = f_corner r(code) (1 + kv (vdd - 1.8))
(1 + a1 (T - 27) + a2 (T - 27)^2), r(code) = 1 + s1 (code - 8) + s2 (code - 8)^2, with the
first clk edge t_first and bias_ok t_ok after en. `make model` (benches/model.py, the model
bench) fits it at each corner from block runs (core and bias locked to the bench clock at codes
4, 8 and 12, at 1.62 and 1.98 V, at 0, 27 and 70 C; the analog top's start-up), runs it with
tick_ctrl in Icarus at code 11, a code the fit skips, and compares it with the whole circuit at
the same point: model.freq_err_pct. Its figures are in the datasheet (docs/datasheet.md).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable: high starts the stopped clock at once; low is taken only while clk is low, so the clock always stops low |
| t0 .. t3 | input | static trim code, t3 the MSB; a higher code gives a higher frequency |
| clk_out | output | 100 kHz, 50 % duty, whole pulses only: held low until ready, and low at once while the oscillator or its reference is down (a drop of the reference while clk is high ends the pulse under way) |
| ready | output | high from cycle 48, cycle 0 being clk's first rising edge with the reference up (bias_ok), which at the three signed-off corners comes before clk's first edge, so cycle 48 after en (clk_out's first pulse is cycle 49); low at once while the oscillator or its reference is down |

## Tools and set-up

The project needs ngspice (45), Python 3 with NumPy and pytest, KLayout (its Python module for
layout/core.py, its batch mode for the head check), Icarus Verilog (the logic benches), Yosys
with its built-in read_slang, OpenROAD and the stock OpenROAD flow at $FLOW_HOME (the logic's
flow), matplotlib (the datasheet's plots), and `signoff`, the sign-off
command installed on this machine, which judges every bench against the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the pending list.

    make typ     # the whole circuit through a 0.2 ms supply ramp, 200 cycles and the start cases
    make test    # the unit tests, the layout with its head check and extraction, then signoff run
                 # on signoff/turtle_tick.toml, and beside it on signoff/core.toml and
                 # signoff/fetcorners.toml (the FET corners at fixed R and C, the extreme crossings)
    make layout  # build/layout/core.gds; make lvs and make pex check and extract it
    make corners # every block's shortest bench, the trim and a short whole-circuit run at the
                 # crossings, outside CI; writes docs/corners.md
    make simtime # simulated, CPU and wall time of each run of the last sign-off run
    make logic   # tick_ctrl in Icarus: the self-checking bench around the model, the reset test
    make flow    # tick_ctrl through the stock OpenROAD flow into build/flow, slack and violations
    make cells   # tick_ctrl's kit-cell netlist (Yosys) into build/cells, for the logic replay
    make model   # the model fitted from block runs and compared with the transistors, 3 corners
    make noise   # the clock's noise, an estimate from .noise at tt (outside CI)
    make datasheet RUN="Run Z"   # the datasheet's plots (docs/plots) from the last sign-off run

`make ota`, `make loop`, `make mc` and the other bench names run one bench at tt
(CORNER=ss_cold or ff_hot for the others). `make loop-codes` runs the loop bench at trim
codes 0 and 15, which CI does not. CI's line and tempco benches lock core and bias to the bench
clock; `make linetop` and `make tempcotop` run the same supply steps and temperatures on the
whole circuit, outside CI.

## Files

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, rcnet, ota, core, vco, nov, and the top levels turtle_tick_analog and turtle_tick; rstring.sp, rcnet's trimmed string, is generated by blocks/rstring.py, and tick_ctrl.sp, the logic on kit cells, by flow/cells.sh |
| benches/ | ngspice decks, one a bench, the bench oscillator that locks the core alone (bench_clock.sp, set up by core_lock.sp), tick_ctrl's pin load (tick_ctrl_pins.sp), the crossings and noise configurations (crossings.toml, noise.toml), the model bench (model.py with model_fit.sp, model_start.sp, model_top.sp, model_tb.sv), the logic replay (logicreplay.py, replay_tb.sv), the datasheet's plots (datasheet.py), and the measurement code that reads the decks' data and run folders (clockmeas.py, measure.py, runlogs.py, corners.py, simtime.py) |
| signoff/ | the sign-off configurations (turtle_tick.toml for the whole IP, core.toml for the drawn core, fetcorners.toml for the FET corners at fixed R and C and the trim at the extreme crossings), the locked limits (copied unchanged) and the pending list |
| rtl/ | tick_ctrl.sv, the logic (synthesisable SystemVerilog) |
| model/ | turtle_tick_model.sv, the real-number model for chip simulations |
| flow/ | the logic's flow: config.mk for the stock OpenROAD flow, the SDC, two hooks and run.sh; cells.sh and verilog_to_spice.py map the logic onto kit cells for the SPICE top level |
| layout/ | core.py (the drawn core), reduce_pex.py (lumps small couplings of the extracted netlist), res_heads.drc (resistor-head contacts), png.py (the layout's picture) |
| tests/ | tests of the measurement, fit, replay and datasheet code, of reduce_pex.py and of the netlist writer (inputs in tests/cases); the logic benches (tests/logic, run by benches/logic.sh); tests/faults holds the planted faults |
| docs/ | datasheet (datasheet.md, its plots in plots/ written by `make datasheet`), review table (review.md), design failures (failures.md), solver options, trust and cost (simulation.md), crossings (corners.md, written by `make corners`), the layout's picture (core_layout.png, written by `make layout-png`) |
| docs/design_review.rst | the design review of the plan |
