# turtle-tick datasheet

turtle-tick is an always-on 100 kHz clock for a power-management chip in SKY130 (sky130A): a
frequency-locked loop makes a switched MIM capacitor draw the same current as a res_high_po
string at the same voltage, so R and C alone set the period, f = (I_C / I_R) / (R_tap Cs). A
16-code trim covers the process spread; tick_ctrl counts the clock from enable and opens clk_out
through a clock gate once the loop has settled (cycle 48).

Every figure says where it comes from: **extracted** (the whole circuit or a block bench with
the core as drawn and extracted: Magic's netlist, couplings under 1 fF lumped to ground; bias,
vco and nov as schematics with junction areas and estimated wire loads, which the sign-off marks
"schematic" since those blocks are not drawn), **schematic** (a bench of blocks that are not
drawn), **model** (model/turtle_tick_model.sv), **logic** (tick_ctrl's kit-cell netlist in
Icarus, on the transistor run's clk, run and bias_ok), or **estimate**. Runs:

- Run M: `.ci/run` on a clean clone of bf2475f, 26 December 2026 (`signoff run` on
  signoff/turtle_tick.toml and signoff/core.toml, CI's options: trapezoidal, reltol 3.3e-4,
  chgtol 1e-16, abstol 1e-14). Every table row below is run M unless it names another run.
- Run P: `make model` (the model bench at tt, ss_cold and ff_hot) on the same design.
- Run X: `make corners` (docs/corners.md), the crossings, on the design before the logic: nov's
  clk then drove a bench flip-flop's clock pin where it now drives tick_ctrl's pins (22 fF more).
- Run N: `make noise` at tt, the noise estimate.
- Run V: the vcotune bench at tt (the vco's current and gain), a single `signoff sim`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high starts the stopped clock at once; low is taken only while clk is low, so the clock always stops low |
| t0 .. t3 | input | static trim code, t3 the MSB; a higher code gives a higher frequency, 3.6 % a code |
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

TABLE

## The model

PLACEHOLDER_MODEL

## Start-up and the logic

PLACEHOLDER_LOGIC

## Current by block (tt)

PLACEHOLDER_CURRENT

## Noise (estimate)

PLACEHOLDER_NOISE

## Area

PLACEHOLDER_AREA

## Not met

PLACEHOLDER_UNMET

## Plots

Made by `make datasheet RUN="Run M"` (benches/datasheet.py) from run M's folder; the layout's
picture by `make layout-png`.

![frequency against supply](plots/freq_supply.png)
![frequency against temperature](plots/freq_temp.png)
![frequency against trim code](plots/freq_trim.png)
![start-up from the supply ramp](plots/startup.png)
![loop gain and phase](plots/loop.png)
![core layout](core_layout.png)
