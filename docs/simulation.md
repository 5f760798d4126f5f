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

## The CI run (run Z)

Run Z: `.ci/run` on a clean clone of 9b99daf with an empty HOME, on an 8-core 2 GHz machine
(Intel Xeon), nothing else running: wall time 2387 s. `make test` runs `signoff run` on
signoff/turtle_tick.toml on seven cores (2145 s of specification checks, 201 s of planted
faults, 3 of 3 caught) and beside it, on the eighth, signoff/core.toml and then
signoff/fetcorners.toml, so that no run shares a core with another. Runs Z1 and Z2 were the CI
runs of 550ebac and 87bff26, which stopped at the model bench at ss_cold (Design failures, The
model's start-up run ended before clk's first edge at ss_cold); Z2 took 2123 s.

Run Z4: `.ci/run` on a clean clone of c37baf6 (run Z's code with the documents of this page
and the pending list's wording), on the same machine with nothing else of ours running: osc at
tt ran past signoff's 30 minutes a run (25.6 CPU-minutes in run Z) and the sign-off failed on
it (wall time 2771 s; the 17 rows that osc at tt does not feed passed, faults 3 of 3 caught,
signoff/core.toml and signoff/fetcorners.toml passed); the whole-circuit runs that finished took
30 to 40 % more CPU time than in run Z (osc at ff_hot 1167 against 899 CPU-seconds, loop at tt 1060 against 763, loop at ff_hot 1270 against
939), the core-level ones the same (trim at tt 743 against 748). The machine's speed varies by
that much from run to run, so osc at tt, at 85 % of the limit in run Z, is not safe from the
time-out even on this machine (run_time and ci_time, listed).

Before: the review ran `.ci/run` on e55979a on an 8-core 2 GHz machine, shared with other runs
for its first 25 minutes: 6581 s and SIGNOFF FAIL, osc at tt, the six line runs, the three tempco
runs and loop at ff_hot past signoff's 30 minutes a run, trim at tt 897 CPU-seconds, loop at tt
1755, an mc sample 136. Run Q, the last CI run of that design on the machine of run M, took
2677 s.

## Cost of each run (run Z)

Written by benches/simtime.py (`make simtime`) from run Z's folders: simulated time from each
deck's tran lines (a command bench's decks one by one), time points from ngspice's count, CPU
time from ngspice's analysis time, wall time from the run folder. The logic and flow benches are
not ngspice runs: the logic benches take about a second, the flow about a minute on two cores.
coretemp, restc and vcotune carry no row and do not run in CI; linetop and tempcotop run outside
CI (run S8: 1001 and 912 CPU-seconds at tt). The mc rows are 30 samples at tt.

signoff/turtle_tick.toml (261.5 CPU-minutes of analysis in all):

| bench | corner | simulated ms | time points | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|---|
| bias | ff_hot | 1.2 | 6788 | 0.59 | 0.61 | 0.49 |
| bias | ss_cold | 1.2 | 6617 | 0.48 | 0.50 | 0.40 |
| bias | tt | 1.2 | 6670 | 0.51 | 0.53 | 0.43 |
| line | ff_hot_temp_0 | 1.5 | 25076 | 2.71 | 2.73 | 1.81 |
| line | ff_hot_temp_70 | 1.5 | 25347 | 2.74 | 2.77 | 1.83 |
| line | ss_cold_temp_0 | 1.5 | 17351 | 1.53 | 1.57 | 1.02 |
| line | ss_cold_temp_70 | 1.5 | 18616 | 1.47 | 1.49 | 0.98 |
| line | tt_temp_0 | 1.5 | 21061 | 1.96 | 2.00 | 1.31 |
| line | tt_temp_70 | 1.5 | 21349 | 1.72 | 1.76 | 1.15 |
| loop | ff_hot | 1.6 | 98065 | 15.65 | 15.70 | 9.78 |
| loop | ss_cold | 1.6 | 56602 | 8.63 | 8.67 | 5.39 |
| loop | tt | 1.6 | 80171 | 12.71 | 12.75 | 7.94 |
| mc | tt_sample_1 | 1 | 13990 | 1.16 | 1.18 | 1.16 |
| mc | tt_sample_10 | 1 | 13833 | 1.22 | 1.24 | 1.22 |
| mc | tt_sample_11 | 1 | 13363 | 1.24 | 1.26 | 1.24 |
| mc | tt_sample_12 | 1 | 13306 | 1.30 | 1.33 | 1.30 |
| mc | tt_sample_13 | 1 | 13946 | 1.52 | 1.54 | 1.52 |
| mc | tt_sample_14 | 1 | 13963 | 1.53 | 1.55 | 1.53 |
| mc | tt_sample_15 | 1 | 13419 | 1.43 | 1.45 | 1.43 |
| mc | tt_sample_16 | 1 | 13882 | 1.47 | 1.49 | 1.47 |
| mc | tt_sample_17 | 1 | 13646 | 1.40 | 1.43 | 1.40 |
| mc | tt_sample_18 | 1 | 14225 | 1.51 | 1.53 | 1.51 |
| mc | tt_sample_19 | 1 | 14022 | 1.43 | 1.46 | 1.43 |
| mc | tt_sample_2 | 1 | 13934 | 1.11 | 1.13 | 1.11 |
| mc | tt_sample_20 | 1 | 13540 | 1.44 | 1.47 | 1.44 |
| mc | tt_sample_21 | 1 | 13857 | 1.40 | 1.43 | 1.40 |
| mc | tt_sample_22 | 1 | 13965 | 1.32 | 1.34 | 1.32 |
| mc | tt_sample_23 | 1 | 13344 | 1.31 | 1.34 | 1.31 |
| mc | tt_sample_24 | 1 | 13873 | 1.30 | 1.33 | 1.30 |
| mc | tt_sample_25 | 1 | 13526 | 1.37 | 1.39 | 1.37 |
| mc | tt_sample_26 | 1 | 13932 | 1.38 | 1.41 | 1.38 |
| mc | tt_sample_27 | 1 | 13859 | 1.25 | 1.28 | 1.25 |
| mc | tt_sample_28 | 1 | 13977 | 1.51 | 1.54 | 1.51 |
| mc | tt_sample_29 | 1 | 13784 | 1.41 | 1.43 | 1.41 |
| mc | tt_sample_3 | 1 | 13674 | 1.22 | 1.25 | 1.22 |
| mc | tt_sample_30 | 1 | 13516 | 1.20 | 1.23 | 1.20 |
| mc | tt_sample_4 | 1 | 14149 | 1.27 | 1.29 | 1.27 |
| mc | tt_sample_5 | 1 | 13771 | 1.22 | 1.24 | 1.22 |
| mc | tt_sample_6 | 1 | 14139 | 1.18 | 1.20 | 1.18 |
| mc | tt_sample_7 | 1 | 13488 | 1.09 | 1.11 | 1.09 |
| mc | tt_sample_8 | 1 | 14052 | 1.34 | 1.37 | 1.34 |
| mc | tt_sample_9 | 1 | 14342 | 1.41 | 1.43 | 1.41 |
| novstart | ff_hot | 0.1 | 17766 | 1.11 | 1.13 | 11.09 |
| novstart | ss_cold | 0.1 | 20791 | 1.25 | 1.27 | 12.49 |
| novstart | tt | 0.1 | 19142 | 1.22 | 1.24 | 12.16 |
| osc | ff_hot | 1.7 | 91498 | 14.98 | 15.01 | 8.81 |
| osc | ss_cold | 1.7 | 52849 | 8.78 | 8.83 | 5.17 |
| osc | tt | 3 | 141941 | 25.55 | 25.60 | 8.52 |
| ota | ff_hot | 1 | 1045 | 0.18 | 0.21 | 0.18 |
| ota | ss_cold | 1 | 1046 | 0.20 | 0.22 | 0.20 |
| ota | tt | 1 | 1044 | 0.16 | 0.19 | 0.16 |
| short | tt | 0.7 | 32079 | 5.57 | 5.63 | 7.95 |
| tempco | ff_hot | 2.1 | 33990 | 3.25 | 3.28 | 1.55 |
| tempco | ss_cold | 2.1 | 24236 | 2.66 | 2.69 | 1.27 |
| tempco | tt | 2.1 | 27810 | 3.09 | 3.11 | 1.47 |
| trim | ff_hot | 5.65 | 103466 | 13.72 | 13.75 | 2.43 |
| trim | ss_cold | 5.65 | 69465 | 10.58 | 10.60 | 1.87 |
| trim | tt | 5.65 | 84683 | 12.47 | 12.49 | 2.21 |
| model | ff_hot fit | 2.4 | 41397 | 7.42 | 7.46 | 3.09 |
| model | ff_hot fit_0 | 0.7 | 11531 | 1.44 | 1.47 | 2.06 |
| model | ff_hot fit_27 | 0.7 | 11274 | 1.39 | 1.42 | 1.99 |
| model | ff_hot start | 0.1 | 2321 | 0.51 | 0.54 | 5.12 |
| model | ff_hot top | 1 | 66914 | 14.25 | 14.32 | 14.25 |
| model | ss_cold fit | 2.4 | 28703 | 4.82 | 4.88 | 2.01 |
| model | ss_cold fit_27 | 0.7 | 8612 | 1.57 | 1.61 | 2.24 |
| model | ss_cold fit_70 | 0.7 | 7784 | 1.34 | 1.37 | 1.91 |
| model | ss_cold start | 0.1 | 2167 | 0.61 | 0.66 | 6.08 |
| model | ss_cold top | 1 | 37371 | 10.02 | 10.07 | 10.02 |
| model | tt fit | 2.4 | 35245 | 5.91 | 5.96 | 2.46 |
| model | tt fit_0 | 0.7 | 10061 | 1.86 | 1.93 | 2.66 |
| model | tt fit_70 | 0.7 | 9155 | 1.24 | 1.29 | 1.78 |
| model | tt start | 0.1 | 2411 | 0.63 | 0.67 | 6.29 |
| model | tt top | 1 | 54180 | 13.11 | 13.16 | 13.11 |

73 runs, 261.5 CPU-minutes of analysis in all

signoff/fetcorners.toml:

| bench | corner | simulated ms | time points | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|---|
| mc | ff | 1 | 13931 | 1.30 | 2.82 | 1.30 |
| mc | fs | 1 | 13519 | 1.18 | 2.51 | 1.18 |
| mc | sf | 1 | 13747 | 1.28 | 2.65 | 1.28 |
| mc | ss | 1 | 13563 | 1.53 | 1.56 | 1.53 |
| mc | tt | 1 | 13926 | 1.46 | 3.05 | 1.46 |
| trim | ff_rchigh_198_70 | 5.65 | 72495 | 6.15 | 7.36 | 1.09 |
| trim | ss_rclow_162_0 | 5.65 | 100148 | 13.17 | 19.36 | 2.33 |

7 runs, 26.1 CPU-minutes of analysis in all

signoff/core.toml (the extracted core alone, bias as fixtures):

| bench | corner | simulated ms | time points | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|---|
| corefreq | ff_hot | 1 | 17265 | 0.85 | 1.38 | 0.85 |
| corefreq | ss_cold | 1 | 12280 | 0.55 | 0.57 | 0.55 |
| corefreq | tt | 1 | 14963 | 0.50 | 1.09 | 0.50 |

3 runs, 1.9 CPU-minutes of analysis in all
