# turtle-tick

turtle-tick is an always-on 100 kHz clock for the sleep timer and housekeeping logic of a
power-management chip in SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 70 C and is
specified under 1 uA. A frequency-locked loop makes a switched MIM capacitor draw the same
current as a resistor at the same voltage, so the period is set by R and C alone:

    f = (I_C / I_R) / (R_tap * Cs)        R_tap = 2.03 Mohm at code 8, Cs = 5.03 pF

Two matched PMOS sources feed the res_high_po string (node vr, tapped by the trim into vtap)
and the sampled node vc, from which Cs takes Cs * V(vc) once a cycle. The OTA integrates
V(vc) - V(vtap) into vctrl, the vco runs at twice the clock, and nov divides it by two into the
non-overlapping phases that switch Cs.

```
 en --->+--------------+ run ---------------+-------------------+------------------+
        | nov: latch   |                    |                   |                  |
 +------+--+ vbp,vbn  +v--------------------v--+  vctrl   +------v-----+  ring   +-+----------------+
 |  bias   +--------->| core = rcnet + ota      +--------->|    vco     +-------->| nov: /2, phi1/2 +-- clk_out
 | beta    | bias_ok  | R string, 16-tap mux,   |          | 5 starved  |  (2f)   | + clock buffer  |
 | mult.   +--------->| Cs, TG switches, OTA    |<---------+ stages     |         +-----------------+
 +---------+          +----------^--------------+ phi1, phi2 (both polarities)
                        trim[3:0]
```

## Results

Figures of the whole circuit with the core as drawn and extracted (Magic's netlist, couplings
under 1 fF lumped to ground) and the other blocks as schematics (transistors with junction areas
and estimated wire loads), at trim code 8 unless a row says otherwise. Run G is the CI run of 26
December 2026 (`.ci/run` in a clean clone with an empty HOME: `signoff run
signoff/turtle_tick.toml` with the options of signoff/turtle_tick.toml, trapezoidal, reltol =
3.3e-4, chgtol = 1e-16, abstol = 1e-14; 2269 s on 8 cores); run I, the CI run that added the
logic, gave every analog figure again, in 1721 s. Run K is `make loop-codes` on the same design
at the three corners (outside CI). Run H is the osc bench of the same design at tt with reltol
three times tighter (1.1e-4). The sign-off's own table is written to
build/signoff/turtle_tick/spec/table.md by `make test`. No figure here is from a model. The
crossings (every process at both supply and temperature ends) are in docs/corners.md, the
simulation cost and the solver study in docs/simulation.md.

| figure | tt, 1.8 V, 27 C | ss_cold, 1.62 V, 0 C | ff_hot, 1.98 V, 70 C | limit | run |
|---|---|---|---|---|---|
| frequency | 99.49 kHz (99.51 in run H) | 82.47 kHz | 124.54 kHz | 98 to 102 kHz at tt; 70 to 150 kHz | G, osc |
| supply current, locked | 0.432 uA (0.433 in run H) | 0.330 uA | 0.640 uA | 1.0 uA at tt (0.5 uA stretch) | G, osc |
| start-up, worst of supply ramp and re-enable | 28 cycles (30 in run H) | 32 cycles | 12 cycles | 50 cycles | G, osc |
| divide errors (clk periods not holding two ring periods) | 0 | 0 | 0 | 0 | G, osc |
| phase gap, lower bound from the samples | -13.1 ns (-3.0 ns in run H; open) | -27.3 ns (open) | -17.2 ns (open) | at least 10 ns | G, osc |
| phase gap, nov alone | 44.5 ns | 62.6 ns | 30.3 ns | | G, novstart |
| phi1 duty | 49.82 % | 49.78 % | 49.97 % | | G, osc |
| clk_out's shortest pulse on disable | 4.80 us | 5.72 us | 3.91 us | | G, osc |
| loop phase margin, code 8 | 79.9 deg (f/50) | 77.0 deg (f/46) | 92.6 deg (f/70) | 50 deg | G, loop |
| loop phase margin, codes 0 and 15 | 65.8, 78.9 deg | 69.1, 73.8 deg | 71.5, 79.0 deg | 50 deg | K, loop |
| OTA gain, UGF, phase margin, out at 0.9 V | 85.7 dB, 3.33 kHz, 93.8 deg | 85.6 dB, 2.62 kHz, 94.3 deg | 85.9 dB, 4.47 kHz, 93.2 deg | 55 deg | G, ota |
| the same, out at 0.65 V | 85.3 dB, 3.33 kHz, 93.8 deg | 85.2 dB, 2.62 kHz, 94.3 deg | 85.7 dB, 4.47 kHz, 93.2 deg | | G, ota |
| OTA slew, rising and falling | 1.74, 1.64 V/ms | 1.32, 1.25 V/ms | 2.43, 2.25 V/ms | | G, ota |
| reference settling (run and supply ramp) | 22.8 us | 29.5 us | 20.1 us | 50 us | G, bias |
| line shift, 1.62 to 1.98 V, at 0 C | 0.099 % | 0.224 % | 0.063 % | 0.5 % | G, line |
| line shift, 1.62 to 1.98 V, at 70 C | 0.112 % | 0.118 % | 0.092 % | 0.5 % | G, line |
| temperature shift, 0 to 70 C | 0.50 % | 1.15 % | 0.93 % | 3 % | G, tempco |
| frequency error sigma before trim, 30 samples | 0.791 % (mean +0.35 %) | | | 1.5 % | G, mc |
| best trim code's error, smallest step | 0.22 %, 3.58 % | 0.35 %, 3.62 % | 0.89 %, 3.61 % | 2 %, above 0 | G, trim |
| first clk edge, nov forced to clk = 1, run = 0, en already high | 6.01 us | 6.01 us | 6.01 us | 10 us | G, novstart |
| first clk edge, the same, en rising | 1.01 us | 1.01 us | 1.01 us | 10 us | G, novstart |

The mc and trim benches lock the core (rcnet and OTA, with bias) to a bench oscillator that
follows vctrl with the vco's gain, because the locked frequency is set by the core alone; it reads
about 0.9 % above the whole circuit in run G (mean of 30 samples 100.35 kHz against 99.49 kHz),
whose phases differ in gap and edges. The whole circuit's
frequency carries about +-0.05 % from the solver (docs/simulation.md). The phase gap cannot be
resolved in the whole circuit at CI's options, where one solver step can hold a phase's fall and
the other's rise; it is listed in signoff/pending with the figures above.

What is not met or not built yet is listed, with its reason and best figure, in
`signoff/pending`, which CI prints.

## Drawn core

![core layout](docs/core_layout.png)

`make layout` draws the core (rcnet, the OTA and the vctrl preset: 245 devices) with one
klayout.db script, layout/core.py, into build/layout/core.gds: 257.6 x 152.3 um, 0.0392 mm2
against the architecture's 0.03 mm2 (listed). From the bottom: the res_high_po array (278
columns at 0.9 um, both ends of every resistor at the heads that face the channel above), with
the four MIM capacitors over it; a channel of metal-2 tracks, one a net; the NMOS row with the
OTA's input pair in its own n-well; a second channel; the PMOS row. The branch sources stand in
R C C R order and the input pair's eight 3 um fingers in A B B A B A A B order, so each pair
shares one centroid; the string's 16 units and 15 trimmed segments alternate along the array.
Ports are labelled on metal 2 in the top cell. `make lvs` runs KLayout's and Magic's DRC and
Magic and netgen's LVS through signoff (signoff/core.toml, kind analog); `make pex` writes Magic's
netlist and the one the benches simulate, with couplings under 1 fF lumped to ground
(layout/reduce_pex.py, 0.09 % on the frequency, docs/simulation.md). signoff/core.toml holds one
row on the core alone, the frequency at code 8 to which it locks the bench oscillator, and two
planted layout faults. `make check-heads` checks that every resistor head holds a contact, which
Magic's extraction does not see (Design failures, Missing resistor-head contact invisible to
LVS). docs/core_layout.png is written by `make layout-png` (layout/png.py).

## Logic and model

rtl/tick_ctrl.sv counts clk from run's rise (two flops on clk release the counter on cycle 1),
synchronises bias_ok with two flops of its own, raises ready on cycle 48 from en (or on the
third edge after bias_ok, if that is later) and opens clk_out through the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), so clk_out's first whole pulse is cycle 49; ready falls at once
while run or bias_ok is low. flow/cells.sh maps it onto kit cells with Yosys (27 cells,
blocks/tick_ctrl.sp, generated), and the top level turtle_tick holds the analog top
(turtle_tick_analog: bias, core, vco, nov) and those cells. As transistors the cells need
solver steps under 5 ns at their clock edges, which the whole-circuit benches do not take
(Design failures, tick_ctrl's kit cells clocked wrongly in the whole circuit), and the logic
feeds nothing back into the analog blocks: so osc and the model bench simulate the analog top
with tick_ctrl's input pins as capacitors, and replay its clk, run and bias_ok into the same
kit-cell netlist in Icarus with the kit's Verilog models (benches/logicreplay.py). The bench
around the model (tests/logic/tb_tick_ctrl.sv: enable, disable at each clock level, re-enable
at code 15, dips of bias_ok and run in mid-count and after ready, glitches on en) counts
failures, the reset test unknown outputs; the stock flow (flow/run.sh) routes the logic and
reads its slack at the slow and fast corners with a 5 % derate.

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
| clk_out | output | 100 kHz clock, 50 % duty |

## Tools and set-up

The project needs ngspice (45), Python 3 with NumPy and pytest, KLayout (its Python module for
layout/core.py, its batch mode for the head check), Icarus Verilog (the logic benches), Yosys
with its built-in read_slang, OpenROAD and the stock OpenROAD flow at $FLOW_HOME (the logic's
flow), and `signoff`, the sign-off
command installed on this machine, which judges every bench against the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the pending list.

    make typ     # the whole circuit through a 0.2 ms supply ramp, 200 cycles and the start cases
    make test    # the unit tests, the layout with its head check and extraction, then signoff run
                 # on signoff/turtle_tick.toml and on signoff/core.toml
    make layout  # build/layout/core.gds; make lvs and make pex check and extract it
    make corners # every block's shortest bench and a short whole-circuit run at the crossings,
                 # outside CI (about 30 minutes on 8 cores); writes docs/corners.md
    make simtime # simulated, CPU and wall time of each run of the last sign-off run
    make logic   # tick_ctrl in Icarus: the self-checking bench around the model, the reset test
    make flow    # tick_ctrl through the stock OpenROAD flow into build/flow, slack and violations

`make ota`, `make loop`, `make mc` and the other bench names run one bench at tt
(CORNER=ss_cold or ff_hot for the others). `make loop-codes` runs the loop bench at trim
codes 0 and 15, which CI does not.

## Files

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, rcnet, ota, core, vco, nov, and the top turtle_tick |
| benches/ | ngspice decks, one a bench, the bench oscillator that locks the core alone (bench_clock.sp, set up by core_lock.sp), the crossings configuration (crossings.toml), and the measurement code that reads the decks' data and run folders (clockmeas.py, measure.py, runlogs.py, corners.py, simtime.py) |
| signoff/ | the sign-off configurations (turtle_tick.toml for the whole IP, core.toml for the drawn core), the locked limits (copied unchanged) and the pending list |
| rtl/ | tick_ctrl.sv, the logic (synthesisable SystemVerilog) |
| model/ | turtle_tick_model.sv, the real-number model for chip simulations |
| flow/ | the logic's flow: config.mk for the stock OpenROAD flow, the SDC, two hooks and run.sh |
| layout/ | core.py (the drawn core), reduce_pex.py (lumps small couplings of the extracted netlist), res_heads.drc (resistor-head contacts), png.py (the layout's picture) |
| tests/ | tests of the measurement code and of reduce_pex.py (inputs in tests/cases); the logic benches (tests/logic, run by benches/logic.sh); tests/faults holds the planted faults |
| docs/ | review table (review.md), design failures (failures.md), solver options, trust and cost (simulation.md), crossings (corners.md, written by `make corners`), the layout's picture (core_layout.png, written by `make layout-png`) |
| docs/design_review.rst | the design review of the plan |
