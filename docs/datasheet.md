# turtle-tick datasheet

turtle-tick is an always-on 100 kHz clock for a power-management chip in SKY130 (sky130A): a
frequency-locked loop makes a switched MIM capacitor draw the same current as a res_high_po
string at the same voltage, so R and C alone set the period, f = K / ((1 + itc / I) R_tap Cs),
with itc, bias's temperature-compensation current, about 0.17 I at tt (the design estimate, not
measured), and K = 1.019 the sampled loop's correction (measured: osc at tt, run Z). At fixed R and C the five FET corners stay within +-0.37 % of their mean (run
S3). A 16-code trim of 3.8 % steps covers the resistor's and capacitor's spread; tick_ctrl
counts the clock from enable and opens clk_out through a clock gate once the loop has settled
(cycle 48).

Every figure says where it comes from: **extracted** (the whole circuit or a block bench with
the core as drawn and extracted: Magic's netlist, couplings under 1 fF lumped to ground; bias,
vco and nov as schematics with junction areas and estimated wire loads, which the sign-off marks
"schematic" since those blocks are not drawn), **schematic** (a bench of blocks that are not
drawn), **model** (model/turtle_tick_model.sv), **logic** (tick_ctrl's kit-cell netlist in
Icarus, on the transistor run's clk, run and bias_ok), or **estimate**. Runs:

- Run Z: `.ci/run` on a clean clone of 9b99daf, 27 December 2026 (`signoff run` on
  signoff/turtle_tick.toml, and beside it on signoff/core.toml and signoff/fetcorners.toml; CI's
  options: trapezoidal, reltol 3.3e-4, chgtol 1e-16, abstol 1e-14). Every table row below is run
  Z unless it names another run. Run Z had tick_ctrl before its power-up mend, with 23.8 fF of
  input pins on clk where the mended logic has 17.6 fF; the analog blocks are unchanged since.
- Runs L1 to L3, on the mended logic, 27 December 2026: L1 the osc bench (`signoff sim
  signoff/turtle_tick.toml osc`) at tt, ss_cold and ff_hot; L2 the model bench (`make model`) at
  the same corners; L3 `make logic` and `make flow`.
- Runs S1 to S8, TOL: `signoff sim` runs of the same design (docs/simulation.md names each).
- Run X: `make corners` (docs/corners.md), every crossing, on the same design.
- Run M: the CI run of 1d2d6e8, 26 December 2026, on the design before the w = 1 string and
  the two-part itc; cited for comparison.
- Run N: `make noise` at tt, the noise estimate, on run M's design; not rerun.
- Run V: the vcotune bench at tt (the vco's current and gain), a single `signoff sim`; the vco
  has not changed since.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high starts the stopped clock at once; low is taken only while clk is low, so the clock always stops low |
| t0 .. t3 | input | static trim code, t3 the MSB; a higher code gives a higher frequency, 3.8 % a code |
| clk_out | output | 100 kHz, 50 % duty, whole pulses only: held low until ready, and low at once while the oscillator or its reference is down (a drop of the reference while clk is high ends the pulse under way) |
| ready | output | high from cycle 48, cycle 0 being clk's first rising edge with the reference up (bias_ok), which at the three signed-off corners comes before clk's first edge, so cycle 48 after en (clk_out's first pulse is cycle 49); low at once while the oscillator or its reference is down |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| corners signed off | tt (1.8 V, 27 C); ss_cold (ss, res and cap high, 1.62 V, 0 C); ff_hot (ff, res and cap low, 1.98 V, 70 C) |
| crossings run (run X) | ss, ff, sf, fs at both supply and temperature ends, ff with res and cap high, ss with them low |
| loads in the benches | clk: tick_ctrl's input pins (17.6 fF); en and trim through 10 kohm |

## Characteristics at the three corners

Run Z, the rows of the specification (the locked limits) as `signoff run` judged them; `make
datasheet` prints this table from the run's folder (benches/datasheet.py). Source: **ext.** is a
bench with the core extracted and bias, vco and nov as schematics (the sign-off's own column
reads "schematic" for these, since those blocks are not drawn); **schem.** a bench of undrawn
blocks alone; **logic** the Icarus benches and the stock flow; the model row compares the
model with an ext. run.

| row | limit | tt | ss_cold | ff_hot | unit | source (bench) |
|---|---|---|---|---|---|---|
| freq_typ | 98 to 102 | 100.33 | | | kHz | ext. (osc) |
| freq_locked | 70 to 150 | 100.33 | 77.98 | 131.99 | kHz | ext. (osc) |
| supply_current | at most 1 | 0.474 | | | uA | ext. (osc; tick_ctrl's pins on clk, its cells' own current not simulated) |
| supply_current_stretch | at most 0.5 (stretch) | 0.474, not met: fails once tick_ctrl's own cell current, which osc leaves out, is counted | | | uA | ext. (osc) |
| startup_cycles | at most 50 | 11 | 20 | 19 | cycles | ext. (osc, worst of ramp and re-enable) |
| line_shift at 0 C | at most 0.5 | 0.170 | 0.206 | 0.121 | % | ext. (line: core and bias on the bench clock) |
| line_shift at 70 C | at most 0.5 | 0.112 | 0.188 | 0.086 | % | ext. (line) |
| temp_shift | at most 3 | 0.50 | 0.59 | 0.73 | % | ext. (tempco: core and bias on the bench clock) |
| loop_pm | at least 50 | 82.3 | 71.5 | 119.3 | deg | ext. (loop; the ff_hot figure is the tones' scatter, below) |
| ota_pm | at least 55 | 93.8 | 94.3 | 93.2 | deg | ext. (ota: the OTA with its real next stage) |
| bias_startup | at most 50 | 28.4 | 35.7 | 24.5 | us | schem. (bias) |
| mismatch_sigma, 30 samples | at most 1.5 | 0.988 | | | % | ext. (mc: core and bias on the bench clock) |
| trim_error (best code) | at most 2 | 0.34 | 1.52 | 1.46 | % | ext. (trim: core and bias on the bench clock) |
| trim_monotonic (smallest step) | above 0 | 3.79 | 3.80 | 3.81 | % | ext. (trim) |
| model_agreement, code 11 | at most 2 | 0.015 | 0.146 | 0.078 | % | model against ext. (model) |
| logic_bench | 0 failures | 0 | | | | logic (tb_tick_ctrl around the model) |
| logic_reset | 0 unknown | 0 | | | | logic (tb_reset) |
| flow_setup_slack | at least 0 | 7897.8 | | | ns | logic (stock flow, slow and fast corners, 5 % derate) |
| flow_hold_slack | at least 0 | 0.105 | | | ns | logic (the same) |
| flow_violations | 0 | 0 | | | | logic (the same) |
| freq32_typ, supply_current32 | 32.113 to 33.423 kHz; at most 0.1 uA | | | | | the 32.768 kHz variant, not built (listed) |
| freq_short (own row) | 98 to 102 | 100.43 | | | kHz | ext. (short: the whole circuit 0.7 ms from en; catches the trim bus reversed at the top) |
| forced_start_en_high (own row) | at most 10 | 6.01 | 6.01 | 6.01 | us | schem. (novstart) |
| forced_start_en_rising (own row) | at most 10 | 1.01 | 1.01 | 1.01 | us | schem. (novstart) |
| divide_exact (own row) | 0 | 0 | 0 | 0 | periods | ext. (osc) |
| phase_gap (own row) | at least 10 | -20.4 | 27.5 | -17.2 | ns | ext. (osc), a lower bound; open (run L1: -14.3, -25.1, -13.8) |

signoff/fetcorners.toml's own rows (run Z): freq_fet_corners 100.12 to 100.85 kHz against a band
of 99.98 to 100.98 kHz (tt, ss, ff, sf, fs at fixed R and C); trim_error_crossings 1.22 and
1.60 % (at most 2), trim_monotonic_crossings 3.77 and 3.75 % (above 0), trim_spare_crossings 1.22
and 1.60 % (at least 0.5), at ff with res and cap high (1.98 V, 70 C) and ss with them low
(1.62 V, 0 C).

More figures of the same run:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| ready, cycles from en (supply ramp with en high; re-enable) | 48; 48 | 48; 48 | 48; 48 | logic on ext. (osc, run L1) |
| clk_out's first edge, cycles from en (both starts) | 49; 49 | 49; 49 | 49; 49 | logic on ext. (osc, run L1) |
| ready from the supply ramp's start | 626 us | 775 us | 492 us | logic on ext. (osc, run L1) |
| clk's first edge after the re-enable | 43.2 us | 51.9 us | 36.9 us | ext. (osc) |
| clk_out runts; clk_out high after a disable | 0; 0 | 0; 0 | 0; 0 | logic on ext. (osc, run L1) |
| phi1 duty | 49.67 % | 49.68 % | 49.89 % | ext. (osc) |
| nov's gap alone | 44.5 ns | 62.6 ns | 30.3 ns | schem. (novstart) |
| loop crossover (f / crossover) | 1.69 kHz (59) | 2.12 kHz (37) | 2.00 kHz (66) | ext. (loop) |
| OTA gain, unity-gain frequency | 85.7 dB, 3.33 kHz | 85.6 dB, 2.62 kHz | 85.9 dB, 4.47 kHz | ext. (ota) |
| OTA slew rising, falling | 1.74, 1.64 V/ms | 1.32, 1.25 V/ms | 2.43, 2.25 V/ms | ext. (ota) |
| frequency at trim codes 0, 8, 15 | 74.27, 100.34, 130.52 kHz | 57.67, 78.05, 101.52 kHz | 97.67, 131.96, 171.63 kHz | ext. (trim, core and bias on the bench clock) |

The loop bench reads the return ratio at six tones from 1 to 8 kHz; the phase scatters between
neighbouring tones (plots: at ff_hot -87.6, -60.7 and -110.1 deg at 1, 2 and 3 kHz), so the
margin, read between the two tones around the crossover, carries that scatter: 119.3 deg at
ff_hot is the scatter's, not the loop's. The linearised loop of the noise estimate gave 71.8 deg
at tt on the earlier design (run N).

R and C alone (signoff/fetcorners.toml, run Z): at code 8, res and cap nominal, 1.8 V, 27 C,
core and bias on the bench clock, 100.35 (tt), 100.30 (ss), 100.12 (ff), 100.85 (sf) and 100.77
kHz (fs), within +-0.37 % of their mean (the row's band is +-0.5 % about it); from 0 to 70 C at
each of them the frequency moves 0.50, 0.48, 0.61, 0.59 and 0.50 % (run S6). At ff with res and
cap high, 1.98 V, 70 C, code 8 reads 77.87 kHz and code 15 101.22 kHz; at ss with them low,
1.62 V, 0 C, code 8 reads 132.86 kHz and code 0 98.40 kHz: 1.22 and 1.60 % to spare beyond
100 kHz, best codes within 1.22 and 1.60 %, steps at least 3.75 %.

The crossings (run X, docs/corners.md): all 18 settle within 23 cycles with no divide error;
frequency at code 8 77.8 (ff, res and cap high, 1.98 V, 70 C) to 133.0 kHz (ss, res and cap low,
1.62 V, 0 C); the trim reaches 100 kHz within 1.85 % at every crossing with at least 1.22 % to
spare at both ends; current 0.365 to 0.696 uA, reference settling 9.2 to 41.0 us, OTA phase
margin 92.3 to 95.6 deg, nov's gap 30.3 to 62.6 ns.

## The model

model/turtle_tick_model.sv gives, for chip simulations, f = f_corner r(code) (1 + kv (vdd -
1.8)) (1 + a1 (T - 27) + a2 (T - 27)^2) with r(code) = 1 + s1 (code - 8) + s2 (code - 8)^2, the
first clk edge t_first and bias_ok t_ok after en, and a clock that stops low as nov's does.
`make model` (benches/model.py; in CI as the model bench, run Z) fits it at each corner from
block runs: core and bias locked to the bench clock, whose phases have nov's gap and edges, at
codes 4, 8 and 12 and at 1.62 and 1.98 V at the corner's temperature, at code 8 at the other two
of 0, 27 and 70 C, and the analog top's start-up at code 8. It then runs the model with tick_ctrl
in Icarus and the whole circuit (ext.; the logic replayed) at code 11, which the fit skips, at
the corner's supply and temperature, and compares the frequency over cycles 50 to 70 from en.
The model's defaults are its tt fit in run L2 (f_corner 100.364 kHz, t_first 46.06 us, t_ok
40.06 us, the rest as in the table below); the model bench runs the model with each corner's own
fit. As nov does, the model ends a start at once when en falls before clk's first edge.

| parameter (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_corner (code 8, 1.8 V, 27 C) | 100.36 kHz | 78.39 kHz | 132.98 kHz |
| s1, s2 (trim) | 3.771 %, 0.069 % | 3.776 %, 0.067 % | 3.775 %, 0.071 % |
| kv (supply) | -0.36 %/V | -0.48 %/V | -0.21 %/V |
| a1, a2 (temperature) | +8.0 ppm/K, -3.00 ppm/K2 | +92.8 ppm/K, -3.21 ppm/K2 | -59.7 ppm/K, -2.55 ppm/K2 |
| t_first, t_ok (from en) | 46.0, 40.1 us | 55.7, 43.2 us | 38.3, 37.2 us |

| at code 11, corner's supply and temperature | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| frequency, model | 112.34 kHz | 87.40 kHz | 147.75 kHz | |
| frequency, whole circuit (ext.) | 112.33 kHz | 87.27 kHz | 147.86 kHz | |
| model_agreement | 0.015 % | 0.146 % | 0.078 % | 2 % (aim 0.3 %) |
| clk's first edge, model; ext. | 46.05; 45.69 us | 55.69; 55.26 us | 38.31; 37.87 us | |
| ready, model; ext. with the logic replayed (run L2, the mended logic) | cycle 48, 473 us; cycle 48, 527 us | cycle 48, 605 us; cycle 48, 643 us | cycle 48, 363 us; cycle 48, 426 us | cycle 48 |
| clk_out's first edge, model; ext. (run L2) | cycle 49; 49 | cycle 49; 49 | cycle 49; 49 | by cycle 50 |
| model_agreement in run L2 | 0.037 % | 0.065 % | 0.055 % | 2 % |

The model runs at its final frequency from the first edge, where the circuit starts from the
preset and locks over some 11 to 20 cycles, so ready's time from en differs by 6 to 15 %; the
cycles agree. With the bench clock's gap from nov's delay (RV12) the model reads within 0.15 % of
the whole circuit at every corner, where it read 0.73 to 0.82 % high with the earlier bench clock
(run M). Tolerance of the model bench on the earlier design (run PT, reltol 1.1e-4 at tt): the
whole circuit 110.98 against 110.99 kHz. The planted fault trim_bus_reversed (the trim bus
reversed into the core at the top level, which the block runs cannot see) is now caught by
freq_short, the short whole-circuit run at tt: code 8 reads as code 1 there (run Z's faults
check).

## Start-up and the logic

en high starts the stopped clock: run rises at once, the reference (bias_ok) comes up, the ring
starts from the preset's vctrl and nov's clk makes its first rising edge (cycle 0) some 43 us
after en at tt (52 at ss_cold, 37 at ff_hot; osc's re-enable); the loop then removes the preset's
error within 11, 20 and 19 cycles (osc, worst of the supply ramp and the re-enable). tick_ctrl is
cleared while run or bias_ok is low and counts clk from the rise of both, cycle 0 being clk's
first rising edge with both high. After a re-enable bias_ok comes up 40.1, 43.3 and 37.2 us after
en, before clk's first edge at 46.1, 55.7 and 38.3 us (tt, ss_cold, ff_hot; the model bench's
start-up runs, run L2), so cycle 0 is also the first edge after en. ready rises on cycle 48 and
the clock gate passes clk_out's first whole pulse on cycle 49. ready and clk_out fall at once
while run or bias_ok is low, so a drop of the reference while clk is high ends the clk_out pulse
under way. With en tied high through a supply ramp, run never falls, and nov's divider may come
up with clk high until the ring's first edge: in osc's 0.2 ms ramp (run L1) clk is high from the
supply's rise until 168.5, 203.7 and 137.0 us, and bias_ok rises at 159.2, 193.3 and 127.5 us,
inside that partial pulse and before clk's first rising edge. bias_ok is low when the logic
powers up, so the logic starts cleared, the gate's latch follows the cleared ready, and the
partial pulse does not reach clk_out. In run L1 ready came on cycle 48 and clk_out's first edge
on cycle 49 after both starts at all three corners, with no runt and clk_out low after both
disables (logic on ext.: the kit-cell netlist replayed in Icarus on the run's clk, run and
bias_ok from the instant the supply reached half its value, with every flop unknown there;
README, Logic and model). en low is taken only while clk and ring are low, so the clock stops
low.

| figure | value | source |
|---|---|---|
| cells (Yosys on the kit's tt Liberty) | 26: 9 dfrtp_1, 1 dlclkp_1 with an and2_1 on its clock, 14 gates and a tie cell | flow/cells.sh |
| stock flow, slow and fast corners, 5 % derate | setup slack 7897.8 ns, hold slack 0.106 ns, 0 route violations | logic (run L3) |
| bench around the model; power-up bench; unknown outputs (reset test and power-up bench) | 0 failures; 0 failures; 0 | logic (run L3) |

## Current by block (tt)

Each block's own bench at tt, 1.8 V, 27 C (run Z, run V); the remainder of osc's total is the
core's two branch sources and the string, which no bench takes alone. tick_ctrl's cells run as
logic, so their own current is not simulated; their 17.6 fF of clock pins, which nov's output
charges (3.2 nA at 100 kHz), are in osc's total (23.8 fF and 4.3 nA in run Z, before
tick_ctrl's power-up mend; run L1 reads 472 nA at tt).

| block | current | source |
|---|---|---|
| whole circuit, locked | 474 nA | ext. (osc) |
| bias (reference and the two-part itc) | 91 nA | schem. (bias) |
| OTA | 35 nA | ext. (ota) |
| vco, ring at 200 kHz | 103 nA | schem. (vcotune, run V) |
| nov with its phase loads | 53 nA | schem. (novstart) |
| core's branch sources, string and switches (remainder) | about 192 nA | osc less the above |
| budget (architecture) | 500 nA target, 1 uA limit | |

bias draws 37 nA more than before the two-part itc (54 nA in run M): the itc is designed for about 17 nA
at tt (an estimate, not measured here) where it was 6.2, and each of its two parts has its own reference branch.

## Noise (estimate)

An estimate, not a simulation of the clock's noise: ngspice has no periodic noise analysis and
its devices are silent in a transient. benches/noise.sp (run N, `make noise`, tt, on the design
before the w = 1 string and the two-part itc; not rerun) linearises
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
| the linearised loop's crossover, phase margin | 1.91 kHz, 71.8 deg (the loop bench on that design, run M: 1.91 kHz, 67.2 deg) |

Left out: the starved stages' and ring switches' own noise (by hand about a fifth more jitter
power), the sampling of vc (aliasing above f/2) and noise below 10 Hz; k is tt's at every
corner, so the estimate is given at tt only.

## Area

| part | area | source |
|---|---|---|
| core (rcnet, OTA, preset: 276 devices), drawn | 274.7 x 139.3 um = 0.0383 mm2 (signoff core.area_um2 38,260) | run Z, signoff/core.toml; within the 0.045 mm2 allowed the drawn core, above the first aim of 0.03 mm2 (listed) |
| tick_ctrl (26 cells from Yosys; placed and routed by the stock flow) | 594 um2 of cells in a 60 x 60 um die | `make flow` (flow/run.sh), run L3 |
| bias, vco, nov | not drawn | |

## Not met

signoff/pending lists every open item with its reason; at run Z:

| item | best figure | target |
|---|---|---|
| phase_gap (a row) | -20.4, 27.5, -17.2 ns as a lower bound at CI's options (run Z; -14.3, -25.1, -13.8 ns in run L1); nov alone 44.5, 62.6, 30.3 ns | at least 10 ns |
| freq32_typ, supply_current32 (rows) | the 32.768 kHz variant is not built | |
| sim_cost | 8.5 CPU-minutes a simulated ms (osc at tt, run Z, 2 GHz machine); 27 % below e55979a's side by side | 2.5 (aim, on run M's machine) |
| run_time | osc at tt 25.6 CPU-minutes, loop at ff_hot 15.7 (run Z); osc at tt past 30 minutes in run Z4, which failed on it | a third of signoff's 30 minutes a run |
| ci_time | 2387 s (run Z) | 30 minutes |
| core_area_aim | 0.0383 mm2 | 0.03 mm2 (first aim; 0.045 mm2 allowed) |
| lvs_head_contact | tool: Magic's extraction does not see a missing resistor-head contact; make check-heads stands in | |
| bias_startup_mismatch | 22.9 to 53.6 us over nine mismatch samples at tt (run S7) | 50 us |

## Plots

Made by `make datasheet RUN="Run Z"` (benches/datasheet.py) from run Z's folder; the layout's
picture by `make layout-png`.

![frequency against supply](plots/freq_supply.png)
![frequency against temperature](plots/freq_temp.png)
![frequency against trim code](plots/freq_trim.png)
![start-up from the supply ramp](plots/startup.png)
![loop gain and phase](plots/loop.png)
![core layout](core_layout.png)
