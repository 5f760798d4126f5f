# Simulation: options, trust and cost

## Options

Every bench runs with `reltol=3.3e-4 chgtol=1e-16 abstol=1e-14 method=trap klu bypass=1`
(signoff/turtle_tick.toml); the bias bench keeps Gear by its own option line, and the ota bench
turns bypass off for its operating point.

## Cost: profile and cuts

The second review measured CI on an 8-core 2 GHz machine at 3.5 to 4.3 times the CPU times
below, past signoff's 30 minutes for osc at tt, the six line runs, the three tempco runs and
loop at ff_hot. The runs of this section were made on such a machine (Intel Xeon at 2.00 GHz,
8 cores), mostly with five to ten ngspice runs at once, so their CPU times are higher than the
same runs alone; figures compare runs made side by side.

Runs of 26 and 27 December 2026 on this design (`signoff sim`, CI's options unless named):
S1, osc, loop, ota, bias and novstart at tt, ss_cold and ff_hot (signoff/turtle_tick.toml);
S2, trim at tt and at the two extreme crossings (signoff/fetcorners.toml); S3, mc at tt, ss, ff,
sf and fs (signoff/fetcorners.toml); S4, line and tempco at tt, ss_cold and ff_hot; S5, the model
bench at tt; S6, tempco at tt, ss, ff, sf and fs; S7, the bias bench at tt with nine mismatch
samples; AB, O, O2 and TOL below; X, `make corners` (docs/corners.md).

Profile of the design before the cuts (e55979a, runs B, on this machine at light load): osc at
tt, 3 ms, took 1352 CPU-seconds (7.5 CPU-minutes a simulated ms); its first 0.5 ms from en took
181 CPU-seconds over 23,916 time points and about 108,000 Newton iterations, 63 % of the time in
device load. Per iteration, the device load split by block (measured at light load): bias 0.31 ms,
the extracted core 0.47 ms, vco and nov 0.19 ms, the rest 0.09 ms. The time points follow the
edges: nov alone made about 18,000 of some 25,000 points a 0.5 ms, the ring most of the rest.
So the device count sets the cost of each iteration and nov's edges the number of iterations.

| block | devices before (e55979a) | devices now |
|---|---|---|
| bias | 190 MOS, 6 res_high_po | 150 MOS, 6 res_high_po |
| core, extracted and lumped | 182 MOS, 278 resistors, 815 capacitors (1,283 lines) | 151 MOS, 130 resistors, 489 capacitors (778 lines) |
| vco | 28 MOS, 1 resistor | unchanged |
| nov | 27 MOS, 2 capacitors | unchanged |

The cuts:

- bias: the start-up kick's fourteen diodes to seven with a resistor twice as long, the hold's
  seventeen sinks and eighteen diodes to nine and ten (the same levels); merging the copies into
  multi-finger devices moved the start-up at sf and fs (Design failures, Merged start-up copies
  moved the bias start-up at sf and fs), so the remaining copies stay unit devices. The new itc
  adds its own two small stacks.
- core: the preset's two 4.8 Mohm replicas to one (a single-finger source, a four-finger sink
  and one degeneration resistor), the string's w = 0.35 units to w = 1 columns (blocks/rstring.py:
  128 columns against 278), NMOS-only tap switches; in the extracted netlist, the series chains of
  w = 0.35 columns (the OTA's nulling resistor, the preset's degeneration) merged into one device
  each (layout/reduce_pex.py).
- bench lengths: line and tempco now run core and bias locked to the bench clock (benches/line.sp
  1.5 ms, benches/tempco.sp three locks of 0.7 ms), 2 to 4 CPU-minutes a run in run S4 against 12
  to 19 in run M; the whole circuit's line and tempco stay as benches/linetop.sp and
  benches/tempcotop.sp outside CI (`make linetop tempcotop`). osc at ss_cold and ff_hot holds its
  first lock 0.9 ms (1.7 ms in all); at tt it keeps the 200 cycles that freq_typ names (3 ms).

Run AB: the short bench (the whole circuit from en, 0.7 ms at tt) on e55979a and on this design,
side by side on the loaded machine: 505 against 367 CPU-seconds (-27 %); this design took 32,079
time points (9,864 rejected) and 144,529 iterations, 69 % of the time in load. The whole
circuit's cost a simulated ms is thus about three quarters of what it was; the aim of 2.5
CPU-minutes a ms (half the review's 5.0 to 5.6) is not reached (sim_cost, listed).

Options on this design (runs O: the whole circuit 1.0 ms from en at tt, frequency over the last
30 clk cycles, several runs at once): CI's options 100.313 kHz, 481 CPU-seconds, 48,757 time
points; reltol 1.1e-4 100.276 kHz (0.037 % away), 1313 CPU-seconds, 132,392 points; chgtol 1e-15
100.181 kHz (-0.13 %, rejected: Design failures, Looser charge tolerance moved the frequency), 394
CPU-seconds; chgtol 1e-15 with trtol 14 or 25: 90.4 and 97.3 kHz, the divider miscounting; vntol 5
or 50 uV: 100.387 and 100.334 kHz, 497 and 486 CPU-seconds, no gain. Runs O2 (0.4 ms from en):
a largest step of 200 or 500 ns in place of 100 ns saved 8 and 11 % (16,991, 16,248 and 15,311
time points); itl4 = 40 changed nothing. Neither is taken: the 100 ns step stays.

## Tolerance check of the new benches (run TOL)

Run TOL: line, tempco, mc (no mismatch) and trim at tt with reltol 1.1e-4 in place of 3.3e-4,
the other options CI's (a copy of signoff/turtle_tick.toml in the build folder), against runs
S4, S3 and S2 (trim at tt, with run S2's crossings):

| figure | CI's options | reltol 1.1e-4 | apart |
|---|---|---|---|
| line at 0 C: 1.8, 1.62, 1.98 V | 100.209, 100.236, 100.066 kHz | 100.239, 100.245, 100.071 kHz | 0.030, 0.009, 0.005 % |
| line at 70 C: 1.8, 1.62, 1.98 V | 99.839, 99.914, 99.802 kHz | 99.847, 99.928, 99.822 kHz | 0.008, 0.014, 0.020 % |
| line shift at 0 C and 70 C | 0.170, 0.112 % | 0.174, 0.107 % | 0.004, 0.005 points |
| tempco: 0, 35, 70 C | 100.16, 100.35, 99.85 kHz | 100.165, 100.361, 99.867 kHz | 0.005, 0.011, 0.017 % |
| mc, code 8 | 100.35 kHz | 100.373 kHz | 0.023 % |
| trim: codes 0, 8, 15 | 74.274, 100.34, 130.52 kHz | 74.271, 100.36, 130.54 kHz | 0.004, 0.02, 0.015 % |
| trim: best code's error, smallest step | 0.343 %, 3.792 % | 0.359 %, 3.791 % | 0.016, 0.001 points |

The whole circuit on this design: runs O above (100.313 against 100.276 kHz over 1.0 ms,
0.037 %).

## The core-level line and tempco against the whole circuit (run S8)

Run S8: `make linetop tempcotop` at tt (the whole circuit through the same supply steps at 27 C,
and the same three temperatures), 1001 and 912 CPU-seconds. linetop: 100.28, 100.39 and 100.22
kHz at 1.8, 1.62 and 1.98 V, shift 0.172 % (the core-level line at tt: 0.170 % at 0 C, 0.112 %
at 70 C, run S4). tempcotop: 99.985, 100.30 and 99.928 kHz at 0, 35 and 70 C, shift 0.366 %
(the core-level tempco at tt: 100.16, 100.35 and 99.85 kHz, 0.500 %, run S4). The two agree
within 0.2 % at each temperature; the core-level benches read the larger temperature shift.

## Tolerance study (runs T)

Runs T: the short bench (whole circuit from en at 10 us, trim code 8) extended to 1.2 ms, at tt,
`signoff sim` with the options below, on this machine with other runs beside it; frequency of
clk over 0.7 to 1.2 ms (50 cycles, after the loop has settled: the 10-cycle means vary by
about +-0.04 % from 0.4 ms on). Core alone: the mc bench (core and bias locked to the bench
oscillator, samples 0), frequency over cycles 50 to 60. CPU is ngspice's analysis time.

| method | reltol | chgtol | abstol | whole circuit, kHz | CPU s for 1.2 ms | core alone, kHz |
|---|---|---|---|---|---|---|
| Gear | 1e-3 | 1e-16 | 1e-12 | 100.13 | 146 | 100.29 |
| Gear | 3.3e-4 | 1e-15 | 1e-12 | 99.63 | 266 | 100.29 |
| Gear | 3.3e-4 | 1e-16 | 1e-12 | 99.87 | 423 | 100.21 |
| Gear | 3.3e-4 | 3.3e-17 | 1e-12 | 99.79 | 558 | 100.14 |
| Gear | 1.1e-4 | 1e-16 | 1e-12 | 99.80 | 757 | |
| Gear | 1e-3 | 1e-16 | 1e-14 | 99.94 | 208 | 100.27 |
| Gear | 3.3e-4 | 1e-16 | 1e-14 | 99.61 | 598 | 100.29 |
| Gear | 3.3e-4 | 3.3e-17 | 1e-14 | 99.67 | 853 | 100.28 |
| Trapezoidal | 1e-3 | 1e-16 | 1e-14 | miscounts (78 divide errors) | 100 | 100.37 |
| Trapezoidal | 3.3e-4 | 1e-16 | 1e-14 | 99.60 | 204 | 100.37 |
| Trapezoidal | 1.1e-4 | 1e-16 | 1e-14 | 99.66 | 563 | |

With ngspice's default abstol (1 pA) each setting settles on its own answer, and a 3x tighter
reltol alone agrees with it (Gear: 99.79 and 99.80 kHz); with abstol = 1e-14 Gear and the
trapezoidal rule agree at 3.3e-4 (99.61 and 99.60 kHz), and the trapezoidal rule 3x tighter reads
99.66 kHz, 0.06 % higher. The frequency figures carry about +-0.05 % from the solver. The core
alone reads about 0.7 % above the whole circuit, since the bench oscillator's phases differ from
nov's (gap and edges). See Design failures, Frequency moved with the solver's current tolerance.
The whole circuit costs 2.8 CPU-minutes a simulated ms at tt with these options on the loaded
machine and 2.9 in the CI run (osc, run E); 1.5 is the aim (listed in signoff/pending).

The same options at ss_cold and ff_hot over 1.2 ms: 82.44 and 125.03 kHz, no divide error, 148
and 250 CPU-seconds.

## Extracted core

Every bench simulates the drawn core from its extraction (signoff/turtle_tick.toml gives core a
layout and `extracted = "build/layout/core_lumped.spice"`). Magic's netlist of the core holds
3,528 capacitors, most of a few aF. ngspice evaluates every element at every iteration, so the
whole circuit over 0.5 ms at tt took as many steps and iterations as the schematic (18,543
against 18,478 time points) but 122 CPU-seconds against 76 (two runs at once, runs P). Moving
each coupling under 1 fF whole to ground at both of its nets (layout/reduce_pex.py: 451
couplings kept, 3,077 capacitors lumped into 364) took 72 CPU-seconds alone; the grounded
couplings alone (all 3,528 kept as capacitors to ground) took as long as Magic's netlist, so the
count of elements, not the couplings, costs the time. On the frequency: osc at tt, CI's
options, with Cs still 50 x 50 um, read 97.973 kHz on Magic's netlist (1,239 CPU-seconds) and
97.883 kHz on the lumped one (730 CPU-seconds), 0.09 % apart.

Tolerance check on the extracted core (run F2): osc at tt on the lumped netlist with Cs at its
drawn 49.57 x 49.57 um, CI's options (run F) against reltol 1.1e-4: 99.502 against 99.521 kHz
(0.019 %), 0.4330 against 0.4333 uA, start-up 28 and 29 cycles, 0 and 0 divide errors; the phase
gap's lower bound -18.5 ns against 21.8 ns (see the pending row phase_gap).

Tolerance check after the run latch changed (run H against run G): osc at tt on the same design,
CI's options against reltol 1.1e-4: 99.485 against 99.511 kHz (0.026 %), 0.4317 against
0.4327 uA, start-up 28 and 30 cycles, 0 and 0 divide errors, shortest clk_out pulse on disable
4.80 and 4.81 us; the phase gap's lower bound -13.1 against -3.0 ns. Run H took 4,637
CPU-seconds, part of it at low priority beside a CI run.

Tolerance check of the model bench (run PT against run P, `make model`'s bench at tt with
reltol 1.1e-4 in place of 3.3e-4, the other options CI's): the whole circuit at code 11 read
110.98 against 110.99 kHz (0.01 %); the fit's f_corner 100.30 against 100.21 kHz (0.09 %) and its
trim step 3.653 against 3.655 % a code, so the model read 111.87 against 111.80 kHz and the
agreement 0.80 against 0.73 %; clk's first edge 23.83 against 23.80 us and ready at cycle 48 in
both. Run PT took 20.5 CPU-minutes against about 7 at CI's options.

## The logic in the whole-circuit benches

tick_ctrl's kit cells as transistors need solver steps under about 5 ns at their clock edges,
which the whole circuit at CI's options does not take (Design failures, tick_ctrl's kit cells
clocked wrongly in the whole circuit): the cells took their inputs on the wrong edges, and
trtol = 1, which put them right, cost 3.7 times as much. Running them as logic inside ngspice
(d_cosim) was right but cost 3.6 times the analog top over the first 100 us (21 against 77
CPU-seconds: 10,838 time points against 2,762, about 200 to 440 steps of 90 ps at every clk and
ring edge). The logic feeds nothing back into the analog blocks, so osc and the model bench
simulate the analog top with the logic's input pins as capacitors and replay the run's clk, run
and bias_ok into the kit-cell netlist in Icarus afterwards (benches/logicreplay.py), in about a
second.

## The final CI run (run Q)

Run Q: `.ci/run` on a clean clone of 29559c9 with an empty HOME, 8 cores, nothing else running:
exit 0, wall time 2677 s (under the 45-minute aim, above the architecture's 30 minutes; listed as
ci_time). `signoff run` on signoff/turtle_tick.toml took 2125 s of specification checks (every
figure equal to run M's and run P2's) and 518 s of planted faults (3 of 3 caught), with
signoff/core.toml beside it (SIGNOFF PASS). The sign-off takes runs in the order of the locked
rows, so the model bench, whose row comes late, starts about 28 minutes in whatever its place in
signoff/turtle_tick.toml; its fault then runs the bench's three corners again, two at a time.

## Cost of each run (run M, the CI run)

Written by benches/simtime.py (`make simtime`) from run M, the CI run of 26 December 2026 that
added the model bench (`.ci/run` in a clean clone of 1d2d6e8 on this machine's 8 cores, with one
tolerance run of the model bench and a few single bench runs beside it for most of its time):
simulated time from each deck's tran lines (a command bench's decks one by one), CPU time from
ngspice's analysis time, wall time from the run folder. Its wall time was 3417 s: 2274 s of the
specification's checks, 1084 s of planted faults (the model bench's fault runs its three corners
again, two at a time), then signoff/core.toml. The logic and flow benches are not ngspice runs:
the logic benches take about a second, the flow about 67 s on two cores. coretemp, restc and
vcotune carry no row and do not run in CI. CPU times here are about a third above the same runs
alone (osc at tt: 16.9 CPU-minutes here, 11.3 alone).

The whole circuit cost 5.6 CPU-minutes a simulated ms at tt here (osc), against the aim of 1.5
(listed in signoff/pending). The line bench is the longest run (2.45 ms simulated, up to 18.6
minutes at ff_hot), above the architecture's budget of 2 ms, since its windows must start after
the loop has settled (Design failures, Line windows not settled at ss_cold). In run M the model
bench's runs at a corner went one after another, about 8.5 to 9.5 CPU-minutes a corner, half of
it the whole circuit at code 11. Since then the whole circuit runs beside the block runs (two
ngspice runs at a time, each in a folder of its own) to a fixed 0.9 ms, and the two other
temperatures' fits lock at code 8 alone for 0.7 ms (run P2, `make model` at three corners at
once: 7.0 minutes of wall time, 30.4 CPU-minutes with six runs on the machine); its figures
equal those of the same bench run one deck at a time to the last digit printed.

| bench | corner | simulated ms | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|
| bias | ff_hot | 1.2 | 0.28 | 0.30 | 0.23 |
| bias | ss_cold | 1.2 | 0.23 | 0.24 | 0.19 |
| bias | tt | 1.2 | 0.28 | 0.30 | 0.23 |
| line | ff_hot_temp_0 | 2.45 | 18.56 | 18.61 | 7.58 |
| line | ff_hot_temp_70 | 2.45 | 17.36 | 17.40 | 7.09 |
| line | ss_cold_temp_0 | 2.45 | 11.59 | 11.63 | 4.73 |
| line | ss_cold_temp_70 | 2.45 | 12.09 | 12.14 | 4.94 |
| line | tt_temp_0 | 2.45 | 15.05 | 15.10 | 6.14 |
| line | tt_temp_70 | 2.45 | 16.01 | 16.06 | 6.54 |
| loop | ff_hot | 1.6 | 10.03 | 10.07 | 6.27 |
| loop | ss_cold | 1.6 | 6.15 | 6.18 | 3.84 |
| loop | tt | 1.6 | 9.07 | 9.10 | 5.67 |
| mc | tt_sample_1 | 0.9 | 0.74 | 0.76 | 0.82 |
| mc | tt_sample_10 | 0.9 | 0.62 | 0.64 | 0.69 |
| mc | tt_sample_11 | 0.9 | 0.62 | 0.64 | 0.69 |
| mc | tt_sample_12 | 0.9 | 0.52 | 0.54 | 0.57 |
| mc | tt_sample_13 | 0.9 | 0.58 | 0.60 | 0.64 |
| mc | tt_sample_14 | 0.9 | 0.64 | 0.66 | 0.71 |
| mc | tt_sample_15 | 0.9 | 0.62 | 0.64 | 0.69 |
| mc | tt_sample_16 | 0.9 | 0.52 | 0.54 | 0.58 |
| mc | tt_sample_17 | 0.9 | 0.58 | 0.60 | 0.64 |
| mc | tt_sample_18 | 0.9 | 0.61 | 0.63 | 0.68 |
| mc | tt_sample_19 | 0.9 | 0.53 | 0.55 | 0.59 |
| mc | tt_sample_2 | 0.9 | 0.64 | 0.67 | 0.71 |
| mc | tt_sample_20 | 0.9 | 0.57 | 0.59 | 0.64 |
| mc | tt_sample_21 | 0.9 | 0.56 | 0.58 | 0.62 |
| mc | tt_sample_22 | 0.9 | 0.66 | 0.68 | 0.74 |
| mc | tt_sample_23 | 0.9 | 0.59 | 0.61 | 0.66 |
| mc | tt_sample_24 | 0.9 | 0.69 | 0.71 | 0.76 |
| mc | tt_sample_25 | 0.9 | 0.55 | 0.57 | 0.62 |
| mc | tt_sample_26 | 0.9 | 0.63 | 0.65 | 0.70 |
| mc | tt_sample_27 | 0.9 | 0.77 | 0.79 | 0.86 |
| mc | tt_sample_28 | 0.9 | 0.67 | 0.69 | 0.74 |
| mc | tt_sample_29 | 0.9 | 0.61 | 0.63 | 0.68 |
| mc | tt_sample_3 | 0.9 | 0.52 | 0.54 | 0.58 |
| mc | tt_sample_30 | 0.9 | 0.49 | 0.50 | 0.54 |
| mc | tt_sample_4 | 0.9 | 0.57 | 0.59 | 0.63 |
| mc | tt_sample_5 | 0.9 | 0.53 | 0.55 | 0.59 |
| mc | tt_sample_6 | 0.9 | 0.60 | 0.62 | 0.67 |
| mc | tt_sample_7 | 0.9 | 0.54 | 0.56 | 0.60 |
| mc | tt_sample_8 | 0.9 | 0.56 | 0.57 | 0.62 |
| mc | tt_sample_9 | 0.9 | 0.55 | 0.56 | 0.61 |
| novstart | ff_hot | 0.1 | 0.39 | 0.40 | 3.91 |
| novstart | ss_cold | 0.1 | 0.52 | 0.53 | 5.16 |
| novstart | tt | 0.1 | 0.44 | 0.45 | 4.37 |
| osc | ff_hot | 3 | 19.44 | 19.49 | 6.48 |
| osc | ss_cold | 3 | 11.74 | 11.79 | 3.91 |
| osc | tt | 3 | 16.85 | 16.90 | 5.62 |
| ota | ff_hot | 1 | 0.17 | 0.19 | 0.17 |
| ota | ss_cold | 1 | 0.14 | 0.16 | 0.14 |
| ota | tt | 1 | 0.12 | 0.14 | 0.12 |
| tempco | ff_hot | 2.4 | 15.55 | 15.58 | 6.48 |
| tempco | ss_cold | 2.4 | 12.04 | 12.07 | 5.02 |
| tempco | tt | 2.4 | 12.60 | 12.64 | 5.25 |
| trim | ff_hot | 5.65 | 4.16 | 4.18 | 0.74 |
| trim | ss_cold | 5.65 | 3.05 | 3.07 | 0.54 |
| trim | tt | 5.65 | 3.56 | 3.57 | 0.63 |
| model | ff_hot fit | 2.4 | 1.94 | 1.96 | 0.81 |
| model | ff_hot fit_0 | 1.25 | 0.93 | 0.95 | 0.74 |
| model | ff_hot fit_27 | 1.25 | 1.17 | 1.20 | 0.94 |
| model | ff_hot start | 0.06 | 0.25 | 0.27 | 4.13 |
| model | ff_hot top | 0.9 | 4.73 | 4.76 | 5.26 |
| model | ss_cold fit | 2.4 | 1.40 | 1.43 | 0.58 |
| model | ss_cold fit_27 | 1.25 | 0.66 | 0.67 | 0.53 |
| model | ss_cold fit_70 | 1.25 | 0.65 | 0.67 | 0.52 |
| model | ss_cold start | 0.06 | 0.17 | 0.20 | 2.88 |
| model | ss_cold top | 0.9 | 3.90 | 3.92 | 4.33 |
| model | tt fit | 2.4 | 1.52 | 1.54 | 0.63 |
| model | tt fit_0 | 1.25 | 0.70 | 0.72 | 0.56 |
| model | tt fit_70 | 1.25 | 0.84 | 0.86 | 0.67 |
| model | tt start | 0.06 | 0.36 | 0.39 | 6.08 |
| model | tt top | 0.9 | 4.66 | 4.70 | 5.18 |

72 runs, 259.2 CPU-minutes of analysis in all
