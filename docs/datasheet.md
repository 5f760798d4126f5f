# turtle-tick datasheet

turtle-tick is an always-on 100 kHz clock for a power-management chip in SKY130 (sky130A): a
frequency-locked loop makes a switched MIM capacitor draw the same current as a res_high_po
string at the same voltage, so R and C alone set the period, f = K / ((1 + itc / I) R_tap Cs),
with itc, bias's temperature-compensation current, about 0.17 I at tt, and K = 1.019 the sampled
loop's correction. At fixed R and C the five FET corners stay within +-0.37 % of their mean (run
S3). A 16-code trim of 3.8 % steps covers the resistor's and capacitor's spread; tick_ctrl
counts the clock from enable and opens clk_out through a clock gate once the loop has settled
(cycle 48).

Every figure says where it comes from: **extracted** (the whole circuit or a block bench with
the core as drawn and extracted: Magic's netlist, couplings under 1 fF lumped to ground; bias,
vco and nov as schematics with junction areas and estimated wire loads, which the sign-off marks
"schematic" since those blocks are not drawn), **schematic** (a bench of blocks that are not
drawn), **model** (model/turtle_tick_model.sv), **logic** (tick_ctrl's kit-cell netlist in
Icarus, on the transistor run's clk, run and bias_ok), or **estimate**. Runs:

- Run Z: `.ci/run` on a clean clone of 87bff26, 27 December 2026 (`signoff run` on
  signoff/turtle_tick.toml, and beside it on signoff/core.toml and signoff/fetcorners.toml; CI's
  options: trapezoidal, reltol 3.3e-4, chgtol 1e-16, abstol 1e-14). Every table row below is run
  Z unless it names another run.
- Runs S1 to S8, TOL: `signoff sim` runs of the same design (docs/simulation.md names each).
- Run X: `make corners` (docs/corners.md), every crossing, on the same design.
- Run N: `make noise` at tt, the noise estimate, on the design before the w = 1 string and the
  two-part itc (run M's, e55979a); not rerun.
- Run V: the vcotune bench at tt (the vco's current and gain), a single `signoff sim`; the vco
  has not changed since.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high starts the stopped clock at once; low is taken only while clk is low, so the clock always stops low |
| t0 .. t3 | input | static trim code, t3 the MSB; a higher code gives a higher frequency, 3.8 % a code |
| clk_out | output | 100 kHz, 50 % duty, whole pulses only: held low until ready |
| ready | output | high from cycle 48 after en (clk_out's first pulse is cycle 49); low at once while the oscillator or its reference is down |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| corners signed off | tt (1.8 V, 27 C); ss_cold (ss, res and cap high, 1.62 V, 0 C); ff_hot (ff, res and cap low, 1.98 V, 70 C) |
| crossings run (run X) | ss, ff, sf, fs at both supply and temperature ends, ff with res and cap high, ss with them low |
| loads in the benches | clk: tick_ctrl's input pins (23.8 fF); en and trim through 10 kohm |

## Characteristics at the three corners

Run M, the rows of the specification (the locked limits) as `signoff run` judged them; `make
datasheet` prints this table from the run's folder (benches/datasheet.py). Source: **ext.** is a
bench with the core extracted and bias, vco and nov as schematics (the sign-off's own column
reads "schematic" for these, since those blocks are not drawn); **schem.** a bench of undrawn
blocks alone; **logic** the Icarus benches and the stock flow; the model row compares the
model with an ext. run.

| row | limit | tt | ss_cold | ff_hot | unit | source (bench) |
|---|---|---|---|---|---|---|
| freq_typ | 98 to 102 | 99.49 | | | kHz | ext. (osc) |
| freq_locked | 70 to 150 | 99.49 | 82.46 | 124.53 | kHz | ext. (osc) |
| supply_current | at most 1 | 0.436 | | | uA | ext. (osc; tick_ctrl's pins on clk, its cells' own current not simulated) |
| supply_current_stretch | at most 0.5 (stretch) | 0.436 | | | uA | ext. (osc) |
| startup_cycles | at most 50 | 30 | 32 | 20 | cycles | ext. (osc, worst of ramp and re-enable) |
| line_shift at 0 C | at most 0.5 | 0.135 | 0.047 | 0.161 | % | ext. (line) |
| line_shift at 70 C | at most 0.5 | 0.063 | 0.036 | 0.173 | % | ext. (line) |
| temp_shift | at most 3 | 0.61 | 0.92 | 0.83 | % | ext. (tempco) |
| loop_pm | at least 50 | 67.2 | 73.1 | 83.7 | deg | ext. (loop) |
| ota_pm | at least 55 | 93.8 | 94.3 | 93.2 | deg | ext. (ota: the OTA with its real next stage) |
| bias_startup | at most 50 | 22.8 | 29.5 | 20.1 | us | schem. (bias) |
| mismatch_sigma, 30 samples | at most 1.5 | 0.770 | | | % | ext. (mc: core and bias on the bench clock) |
| trim_error (best code) | at most 2 | 0.36 | 0.37 | 0.87 | % | ext. (trim: core and bias on the bench clock) |
| trim_monotonic (smallest step) | above 0 | 3.50 | 3.58 | 3.58 | % | ext. (trim) |
| model_agreement, code 11 | at most 2 | 0.727 | 0.819 | 0.776 | % | model against ext. (model) |
| logic_bench | 0 failures | 0 | | | | logic (tb_tick_ctrl around the model) |
| logic_reset | 0 unknown | 0 | | | | logic (tb_reset) |
| flow_setup_slack | at least 0 | 7897.8 | | | ns | logic (stock flow, slow and fast corners, 5 % derate) |
| flow_hold_slack | at least 0 | 0.105 | | | ns | logic (the same) |
| flow_violations | 0 | 0 | | | | logic (the same) |
| forced_start_en_high (own row) | at most 10 | 6.01 | 6.01 | 6.01 | us | schem. (novstart) |
| forced_start_en_rising (own row) | at most 10 | 1.01 | 1.01 | 1.01 | us | schem. (novstart) |
| divide_exact (own row) | 0 | 0 | 0 | 0 | periods | ext. (osc) |
| phase_gap (own row) | at least 10 | -18.2 | -32.9 | -15.9 | ns | ext. (osc), a lower bound; open |

More figures of the same run:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| ready, cycles from en (supply ramp; re-enable) | 48; 48 | 48; 48 | 48; 48 | logic on ext. (osc) |
| clk_out's first edge, cycles from en (both starts) | 49; 49 | 49; 49 | 49; 49 | logic on ext. (osc) |
| ready from the supply ramp's start | 580 us | 691 us | 466 us | logic on ext. (osc) |
| clk_out runts; clk_out high after a disable | 0; 0 | 0; 0 | 0; 0 | logic on ext. (osc) |
| phi1 duty | 49.82 % | 49.81 % | 50.05 % | ext. (osc) |
| nov's gap alone | 44.5 ns | 62.6 ns | 30.3 ns | schem. (novstart) |
| loop crossover (f / crossover) | 1.91 kHz (52) | 1.78 kHz (46) | 1.61 kHz (77) | ext. (loop) |
| OTA gain, unity-gain frequency | 85.7 dB, 3.33 kHz | 85.6 dB, 2.62 kHz | 85.9 dB, 4.47 kHz | ext. (ota) |
| OTA slew rising, falling | 1.74, 1.64 V/ms | 1.32, 1.25 V/ms | 2.43, 2.25 V/ms | ext. (ota) |
| frequency at trim codes 0, 8, 15 | 74.9, 100.4, 129.2 kHz | 62.0, 83.1, 107.1 kHz | 93.7, 125.5, 161.6 kHz | ext. (trim, core on the bench clock) |

The loop bench reads the return ratio at six tones from 1 to 8 kHz; the phase scatters by up to
about 25 deg between neighbouring tones (plots), so the margin, read between the two tones
around the crossover, carries that much: tt read 79.9 deg in run G with a bench flip-flop's
clock pin on clk, 67.2 deg here with tick_ctrl's pins. The linearised loop of the noise
estimate gives 71.8 deg at tt.

The crossings (run X, docs/corners.md): all 18 settle within 37 cycles with no divide error;
frequency 73.1 (ff, res and cap high, 1.98 V, 70 C) to 140.0 kHz (ss, res and cap low, 1.62 V,
0 C), current 0.33 to 0.64 uA, reference settling 10.2 to 35.7 us, OTA phase margin 92.3 to
95.6 deg, nov's gap 30.3 to 62.6 ns.

## The model

model/turtle_tick_model.sv gives, for chip simulations, f = f_corner r(code) (1 + kv (vdd -
1.8)) (1 + a1 (T - 27) + a2 (T - 27)^2) with r(code) = 1 + s1 (code - 8) + s2 (code - 8)^2, the
first clk edge t_first and bias_ok t_ok after en, and a clock that stops low as nov's does.
`make model` (run P2, benches/model.py) fits it at each corner from block runs: core and bias
locked to the bench clock at codes 4, 8 and 12 and at 1.62 and 1.98 V at the corner's
temperature, at code 8 at the other two of 0, 27 and 70 C, and the analog top's start-up at
code 8. It then runs the model with tick_ctrl in Icarus and the whole circuit (ext.; the logic
replayed) at code 11, which the fit skips, at the corner's supply and temperature, and compares
the frequency over cycles 50 to 70 from en. Run M, the CI run, gave the same agreement to within
0.04 % with the bench's earlier run plan (0.727, 0.819 and 0.776 % at tt, ss_cold and ff_hot). The model's defaults are the tt column.

| parameter (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_corner (code 8, 1.8 V, 27 C) | 100.24 kHz | 83.07 kHz | 125.64 kHz |
| s1, s2 (trim) | 3.655 %, 0.064 % | 3.651 %, 0.068 % | 3.648 %, 0.064 % |
| kv (supply) | -0.35 %/V | -0.31 %/V | +0.01 %/V |
| a1, a2 (temperature) | +67.9 ppm/K, -4.68 ppm/K2 | -79.4 ppm/K, -4.00 ppm/K2 | +172.7 ppm/K, -4.61 ppm/K2 |
| t_first, t_ok (from en) | 23.9, 35.2 us | 30.5, 37.1 us | 18.8, 33.5 us |

| at code 11, corner's supply and temperature | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| frequency, model | 111.81 kHz | 92.66 kHz | 139.97 kHz | |
| frequency, whole circuit (ext.) | 110.99 kHz | 91.94 kHz | 138.89 kHz | |
| model_agreement | 0.74 % | 0.79 % | 0.78 % | 2 % |
| clk's first edge, model; ext. | 23.87; 23.80 us | 30.53; 30.40 us | 18.77; 18.76 us | |
| ready, model; ext. with the logic replayed | cycle 48, 453 us; cycle 48, 491 us | cycle 48, 549 us; cycle 48, 573 us | cycle 48, 362 us; cycle 48, 406 us | cycle 48 |
| clk_out's first edge, model; ext. | cycle 49; 49 | cycle 49; 49 | cycle 49; 49 | by cycle 50 |

The model runs at its final frequency from the first edge, where the circuit starts from the
preset and locks over about 30 cycles, so ready's time from en differs by 5 to 11 %; the cycles
agree. The model is about 0.75 % above the whole circuit at every corner: the core locked to
the bench clock, whose phases differ from nov's in gap and edges, runs that much faster (the mc
bench, run G: 100.35 against 99.49 kHz). Tolerance (run PT, reltol 1.1e-4 at tt): the whole
circuit 110.98 against 110.99 kHz, the agreement 0.80 against 0.73 %. The planted fault
trim_bus_reversed (the trim bus reversed into the core at the top level, which the block runs
cannot see) moves the agreement to 6.27, 6.25 and 6.37 % (run M's faults check).

## Start-up and the logic

en high starts the stopped clock: run rises at once, the reference (bias_ok) comes up, the ring
starts from the preset's vctrl and nov's clk makes its first rising edge (cycle 0) about 24 us
after en at tt (30.4 at ss_cold, 18.8 at ff_hot; the model bench's whole-circuit runs); the loop
then removes the preset's error within 30, 32 and 20 cycles (osc, worst of the supply ramp and
the re-enable). tick_ctrl counts clk from run's rise and raises ready on cycle 48, or on the third
clk edge after bias_ok if that is later (bias_ok comes one to three cycles in), and its clock
gate passes clk_out's first whole pulse on cycle 49; ready falls at once while run or bias_ok is
low, and the gate closes on clk's next low phase. In run M ready came on cycle 48 and clk_out's
first edge on cycle 49 after both starts at all three corners, with no runt and clk_out low
after both disables (logic on ext.: the kit-cell netlist replayed in Icarus on the run's clk,
run and bias_ok; README, Logic and model). en low is taken only while clk and ring are low, so
the clock stops low.

| figure | value | source |
|---|---|---|
| cells (Yosys on the kit's tt Liberty) | 27: 11 dfrtp_1, 1 dlclkp_1, 14 gates and a tie cell | flow/cells.sh |
| stock flow, slow and fast corners, 5 % derate | setup slack 7897.8 ns, hold slack 0.105 ns, 0 route violations | logic (run M) |
| bench around the model; reset test | 0 failures; 0 unknown outputs | logic (run M) |

## Current by block (tt)

Each block's own bench at tt, 1.8 V, 27 C (run M, run V); the remainder of osc's total is the
core's two branch sources and the string, which no bench takes alone. tick_ctrl's cells run as
logic, so their own current is not simulated; their 23.8 fF of clock pins, which nov's output
charges (4.3 nA at 100 kHz), are in osc's total.

| block | current | source |
|---|---|---|
| whole circuit, locked | 436 nA | ext. (osc) |
| bias (reference and itc) | 54 nA | schem. (bias) |
| OTA | 35 nA | ext. (ota) |
| vco, ring at 200 kHz | 103 nA | schem. (vcotune, run V) |
| nov with its phase loads | 53 nA | schem. (novstart) |
| core's branch sources, string and switches (remainder) | about 191 nA | osc less the above |
| budget (architecture) | 500 nA target, 1 uA limit | |

## Noise (estimate)

An estimate, not a simulation of the clock's noise: ngspice has no periodic noise analysis and
its devices are silent in a transient. benches/noise.sp (run N, `make noise`, tt) linearises
the locked loop at code 8: the switched Cs as its equivalent resistor 1/(f Cs) with its thermal
noise, the phases held with Cs on vc, the vco's frequency as f (1 + k u) with k = 2.99 /V (run V)
and u read from the vco's tuning mirrors; `.noise` under the sparse solver (KLU refuses it).

| figure (tt, estimate) | value |
|---|---|
| noise at vctrl, 10 Hz to 100 kHz | 244 uV rms (3.1 uV/rtHz at 1 kHz, 0.56 at 10 kHz) |
| relative frequency noise, 10 Hz to 100 kHz | 1571 ppm rms |
| the same inside the loop's crossover, 10 Hz to 1 kHz | 176 ppm rms |
| period jitter, one period, 10 Hz to 1 MHz | 11.9 ns rms (0.12 % of the period) |
| shares of the noise power | vco's tuning mirrors 83.6 %, OTA 15.3 %, the rest (sources, string, Cs) under 1.1 % |
| the linearised loop's crossover, phase margin | 1.91 kHz, 71.8 deg (the loop bench, run M: 1.91 kHz, 67.2 deg) |

Left out: the starved stages' and ring switches' own noise (by hand about a fifth more jitter
power), the sampling of vc (aliasing above f/2) and noise below 10 Hz; k is tt's at every
corner, so the estimate is given at tt only.

## Area

| part | area | source |
|---|---|---|
| core (rcnet, OTA, preset: 276 devices), drawn | 274.7 x 139.3 um = 0.0383 mm2 (signoff core.area_um2 38,260) | run Z, signoff/core.toml; within the 0.045 mm2 allowed the drawn core, above the first aim of 0.03 mm2 (listed) |
| tick_ctrl (27 cells from Yosys; placed and routed by the stock flow) | 646.9 um2 of cells in a 60 x 60 um die | `make flow` (flow/run.sh) |
| bias, vco, nov | not drawn | |

## Not met

signoff/pending lists every open item with its reason; at run M:

| item | best figure | target |
|---|---|---|
| phase_gap (a row) | -18.2, -32.9, -15.9 ns as a lower bound at CI's options; nov alone 44.5, 62.6, 30.3 ns; 21.8 ns on the whole circuit at reltol 1.1e-4 (an earlier run) | at least 10 ns |
| sim_cost | 5.0 CPU-minutes a simulated ms (osc at tt, run I) | 1.5 (aim) |
| core_area_aim | 0.0392 mm2 | 0.03 mm2 (budget) |
| line_sim_time | 2.45 ms | 2 ms (budget) |
| lvs_head_contact | tool: Magic's extraction does not see a missing resistor-head contact; make check-heads stands in | |

## Plots

Made by `make datasheet RUN="Run M"` (benches/datasheet.py) from run M's folder; the layout's
picture by `make layout-png`.

![frequency against supply](plots/freq_supply.png)
![frequency against temperature](plots/freq_temp.png)
![frequency against trim code](plots/freq_trim.png)
![start-up from the supply ramp](plots/startup.png)
![loop gain and phase](plots/loop.png)
![core layout](core_layout.png)
