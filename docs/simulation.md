# Simulation: options, trust and cost

## Options

Every bench runs with `reltol=3.3e-4 chgtol=1e-16 abstol=1e-14 method=trap klu bypass=1`
(signoff/turtle_tick.toml); the bias bench keeps Gear by its own option line, and the ota bench
turns bypass off for its operating point.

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

## Cost of each run (run E, the CI run)

Written by benches/simtime.py (`make simtime`) from run E, the CI run of 26 December 2026
(`.ci/run` in a clean clone with an empty HOME, on this machine's 8 cores with nothing else
running; its wall time was 936 s, of which 919 s were the specification's checks): simulated
time from each deck's tran lines, CPU time from ngspice's analysis time, wall time from the run
folder. coretemp, restc and vcotune carry no row and do not run in CI. Run C, the sign-off run
before the ota bench was mended, took 209.6 CPU-minutes and 2317 s for the same checks with
other runs beside it.

| bench | corner | simulated ms | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|
| bias | ff_hot | 1.2 | 0.20 | 0.21 | 0.17 |
| bias | ss_cold | 1.2 | 0.19 | 0.20 | 0.16 |
| bias | tt | 1.2 | 0.22 | 0.24 | 0.19 |
| line | ff_hot_temp_0 | 1.9 | 6.93 | 6.96 | 3.65 |
| line | ff_hot_temp_70 | 1.9 | 7.62 | 7.64 | 4.01 |
| line | ss_cold_temp_0 | 1.9 | 4.22 | 4.25 | 2.22 |
| line | ss_cold_temp_70 | 1.9 | 4.78 | 4.81 | 2.51 |
| line | tt_temp_0 | 1.9 | 6.31 | 6.35 | 3.32 |
| line | tt_temp_70 | 1.9 | 6.29 | 6.33 | 3.31 |
| loop | ff_hot | 1.6 | 5.32 | 5.34 | 3.32 |
| loop | ss_cold | 1.6 | 3.43 | 3.46 | 2.15 |
| loop | tt | 1.6 | 4.82 | 4.85 | 3.01 |
| mc | tt_sample_1 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_10 | 0.9 | 0.32 | 0.33 | 0.35 |
| mc | tt_sample_11 | 0.9 | 0.28 | 0.29 | 0.31 |
| mc | tt_sample_12 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_13 | 0.9 | 0.28 | 0.29 | 0.31 |
| mc | tt_sample_14 | 0.9 | 0.28 | 0.30 | 0.31 |
| mc | tt_sample_15 | 0.9 | 0.35 | 0.36 | 0.39 |
| mc | tt_sample_16 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_17 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_18 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_19 | 0.9 | 0.30 | 0.32 | 0.34 |
| mc | tt_sample_2 | 0.9 | 0.30 | 0.31 | 0.33 |
| mc | tt_sample_20 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_21 | 0.9 | 0.28 | 0.29 | 0.31 |
| mc | tt_sample_22 | 0.9 | 0.28 | 0.30 | 0.31 |
| mc | tt_sample_23 | 0.9 | 0.32 | 0.33 | 0.35 |
| mc | tt_sample_24 | 0.9 | 0.30 | 0.32 | 0.34 |
| mc | tt_sample_25 | 0.9 | 0.27 | 0.28 | 0.29 |
| mc | tt_sample_26 | 0.9 | 0.27 | 0.28 | 0.30 |
| mc | tt_sample_27 | 0.9 | 0.30 | 0.32 | 0.34 |
| mc | tt_sample_28 | 0.9 | 0.28 | 0.30 | 0.31 |
| mc | tt_sample_29 | 0.9 | 0.28 | 0.29 | 0.31 |
| mc | tt_sample_3 | 0.9 | 0.32 | 0.33 | 0.35 |
| mc | tt_sample_30 | 0.9 | 0.29 | 0.31 | 0.33 |
| mc | tt_sample_4 | 0.9 | 0.29 | 0.30 | 0.32 |
| mc | tt_sample_5 | 0.9 | 0.27 | 0.28 | 0.30 |
| mc | tt_sample_6 | 0.9 | 0.30 | 0.31 | 0.33 |
| mc | tt_sample_7 | 0.9 | 0.30 | 0.32 | 0.33 |
| mc | tt_sample_8 | 0.9 | 0.30 | 0.32 | 0.33 |
| mc | tt_sample_9 | 0.9 | 0.30 | 0.31 | 0.33 |
| novstart | ff_hot | 0.1 | 0.38 | 0.39 | 3.79 |
| novstart | ss_cold | 0.1 | 0.35 | 0.36 | 3.50 |
| novstart | tt | 0.1 | 0.39 | 0.40 | 3.91 |
| osc | ff_hot | 3 | 10.82 | 10.85 | 3.61 |
| osc | ss_cold | 3 | 7.25 | 7.28 | 2.42 |
| osc | tt | 3 | 8.70 | 8.73 | 2.90 |
| ota | ff_hot | 1 | 0.11 | 0.12 | 0.11 |
| ota | ss_cold | 1 | 0.20 | 0.21 | 0.20 |
| ota | tt | 1 | 0.06 | 0.08 | 0.06 |
| tempco | ff_hot | 2.4 | 8.59 | 8.62 | 3.58 |
| tempco | ss_cold | 2.4 | 5.71 | 5.73 | 2.38 |
| tempco | tt | 2.4 | 6.70 | 6.72 | 2.79 |
| trim | ff_hot | 5.65 | 2.11 | 2.12 | 0.37 |
| trim | ss_cold | 5.65 | 1.56 | 1.58 | 0.28 |
| trim | tt | 5.65 | 1.78 | 1.80 | 0.32 |

57 runs, 113.8 CPU-minutes of analysis in all
