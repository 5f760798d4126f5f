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
machine (1.5 is the aim; listed in signoff/pending).

The same options at ss_cold and ff_hot over 1.2 ms: 82.44 and 125.03 kHz, no divide error, 148
and 250 CPU-seconds.

## Cost of each run (run C)

Written by benches/simtime.py (`make simtime`) from run C, the sign-off run of 25 December 2026 in a
clean clone on this machine's 8 cores: simulated time from each deck's tran lines, CPU time
from ngspice's analysis time, wall time from the run folder. Runs C's ota rows are of the
bench before its load rings were parked (at ss_cold it found no operating point, read no AC
figure and took 22 CPU-minutes); the mended bench took 3.7, 12.0 and 7.1 CPU-seconds at tt,
ss_cold and ff_hot (runs B). coretemp, restc and vcotune carry no row and do not run in CI.

| bench | corner | simulated ms | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|
| bias | ff_hot | 1.2 | 0.26 | 0.27 | 0.21 |
| bias | ss_cold | 1.2 | 0.33 | 0.35 | 0.27 |
| bias | tt | 1.2 | 0.32 | 0.34 | 0.27 |
| line | ff_hot_temp_0 | 1.9 | 12.05 | 12.09 | 6.34 |
| line | ff_hot_temp_70 | 1.9 | 10.30 | 10.33 | 5.42 |
| line | ss_cold_temp_0 | 1.9 | 7.71 | 7.75 | 4.06 |
| line | ss_cold_temp_70 | 1.9 | 7.64 | 7.68 | 4.02 |
| line | tt_temp_0 | 1.9 | 8.95 | 8.98 | 4.71 |
| line | tt_temp_70 | 1.9 | 9.79 | 9.82 | 5.15 |
| loop | ff_hot | 1.6 | 8.68 | 8.72 | 5.43 |
| loop | ss_cold | 1.6 | 5.09 | 5.12 | 3.18 |
| loop | tt | 1.6 | 6.51 | 6.54 | 4.07 |
| mc | tt_sample_1 | 0.7 | 0.33 | 0.35 | 0.47 |
| mc | tt_sample_10 | 0.7 | 0.38 | 0.40 | 0.54 |
| mc | tt_sample_11 | 0.7 | 0.37 | 0.39 | 0.53 |
| mc | tt_sample_12 | 0.7 | 0.35 | 0.37 | 0.50 |
| mc | tt_sample_13 | 0.7 | 0.32 | 0.35 | 0.46 |
| mc | tt_sample_14 | 0.7 | 0.33 | 0.34 | 0.47 |
| mc | tt_sample_15 | 0.7 | 0.31 | 0.33 | 0.44 |
| mc | tt_sample_16 | 0.7 | 0.30 | 0.33 | 0.43 |
| mc | tt_sample_17 | 0.7 | 0.33 | 0.35 | 0.47 |
| mc | tt_sample_18 | 0.7 | 0.35 | 0.37 | 0.50 |
| mc | tt_sample_19 | 0.7 | 0.32 | 0.34 | 0.45 |
| mc | tt_sample_2 | 0.7 | 0.40 | 0.42 | 0.57 |
| mc | tt_sample_20 | 0.7 | 0.31 | 0.32 | 0.44 |
| mc | tt_sample_21 | 0.7 | 0.31 | 0.33 | 0.44 |
| mc | tt_sample_22 | 0.7 | 0.39 | 0.40 | 0.55 |
| mc | tt_sample_23 | 0.7 | 0.36 | 0.38 | 0.51 |
| mc | tt_sample_24 | 0.7 | 0.32 | 0.34 | 0.46 |
| mc | tt_sample_25 | 0.7 | 0.35 | 0.37 | 0.50 |
| mc | tt_sample_26 | 0.7 | 0.34 | 0.36 | 0.49 |
| mc | tt_sample_27 | 0.7 | 0.34 | 0.36 | 0.48 |
| mc | tt_sample_28 | 0.7 | 0.34 | 0.36 | 0.49 |
| mc | tt_sample_29 | 0.7 | 0.31 | 0.33 | 0.45 |
| mc | tt_sample_3 | 0.7 | 0.36 | 0.38 | 0.52 |
| mc | tt_sample_30 | 0.7 | 0.32 | 0.34 | 0.45 |
| mc | tt_sample_4 | 0.7 | 0.35 | 0.36 | 0.49 |
| mc | tt_sample_5 | 0.7 | 0.37 | 0.38 | 0.53 |
| mc | tt_sample_6 | 0.7 | 0.39 | 0.41 | 0.55 |
| mc | tt_sample_7 | 0.7 | 0.32 | 0.34 | 0.46 |
| mc | tt_sample_8 | 0.7 | 0.32 | 0.34 | 0.46 |
| mc | tt_sample_9 | 0.7 | 0.33 | 0.35 | 0.47 |
| novstart | ff_hot | 0.1 | 0.41 | 0.42 | 4.05 |
| novstart | ss_cold | 0.1 | 0.53 | 0.55 | 5.31 |
| novstart | tt | 0.1 | 0.52 | 0.53 | 5.16 |
| osc | ff_hot | 3 | 15.95 | 15.98 | 5.32 |
| osc | ss_cold | 3 | 10.15 | 10.19 | 3.38 |
| osc | tt | 3 | 12.93 | 12.97 | 4.31 |
| ota | ff_hot | 1.5 | 18.85 | 18.90 | 12.57 |
| ota | ss_cold | 1.5 | 21.80 | 21.85 | 14.54 |
| ota | tt | 1.5 | 4.75 | 4.80 | 3.17 |
| tempco | ff_hot | 2.4 | 11.61 | 11.63 | 4.84 |
| tempco | ss_cold | 2.4 | 8.24 | 8.27 | 3.43 |
| tempco | tt | 2.4 | 9.71 | 9.73 | 4.04 |
| trim | ff_hot | 5.65 | 2.26 | 2.28 | 0.40 |
| trim | ss_cold | 5.65 | 1.92 | 1.94 | 0.34 |
| trim | tt | 5.65 | 2.14 | 2.15 | 0.38 |

57 runs, 209.6 CPU-minutes of analysis in all
