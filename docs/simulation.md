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

Tolerance check after the run latch changed (run H against run G): osc at tt on the same design,
CI's options against reltol 1.1e-4: 99.485 against 99.511 kHz (0.026 %), 0.4317 against
0.4327 uA, start-up 28 and 30 cycles, 0 and 0 divide errors, shortest clk_out pulse on disable
4.80 and 4.81 us; the phase gap's lower bound -13.1 against -3.0 ns. Run H took 4,637
CPU-seconds, part of it at low priority beside a CI run.

## Cost of each run (run I, the CI run)

Written by benches/simtime.py (`make simtime`) from run I, the CI run of 26 December 2026 that
added the logic (`.ci/run` in a clean clone with an empty HOME, on this machine's 8 cores, with
one ngspice run beside it at the lowest priority): simulated time from each deck's tran lines,
CPU time from ngspice's analysis time, wall time from the run folder. Its wall time was 1721 s,
of which 1667 s were the specification's checks; every analog figure equals run G's (the CI run
of the same analog design before the logic, 2269 s with the same low-priority run taking more
of the machine). The logic and flow benches are not ngspice runs and are not in the table: the
logic benches take about a second, the flow about 66 s on two cores (single runs). coretemp,
restc and vcotune carry no row and do not run in CI.

The whole circuit cost 5.0 CPU-minutes a simulated ms at tt here (osc), against the aim of 1.5
(listed in signoff/pending); run E, the CI run of the schematic core, read 2.9, and osc at tt
took 15.0 CPU-minutes here against 8.7 there. How much of that is the extracted core and how
much the machine's load was not separated: the lumped netlist cost about as much as the
schematic over 0.5 ms (runs P) but 12.2 CPU-minutes for osc at tt in an earlier run on a loaded
machine (see Extracted core). The line bench is the longest run (2.45 ms simulated, up to 15.8
minutes at ff_hot), above the architecture's budget of 2 ms, since its windows must start after
the loop has settled (Design failures, Line windows not settled at ss_cold).

| bench | corner | simulated ms | CPU min | wall min | CPU min a simulated ms |
|---|---|---|---|---|---|
| bias | ff_hot | 1.2 | 0.27 | 0.29 | 0.23 |
| bias | ss_cold | 1.2 | 0.34 | 0.35 | 0.28 |
| bias | tt | 1.2 | 0.25 | 0.26 | 0.21 |
| line | ff_hot_temp_0 | 2.45 | 15.75 | 15.79 | 6.43 |
| line | ff_hot_temp_70 | 2.45 | 15.20 | 15.23 | 6.21 |
| line | ss_cold_temp_0 | 2.45 | 10.44 | 10.48 | 4.26 |
| line | ss_cold_temp_70 | 2.45 | 10.42 | 10.46 | 4.25 |
| line | tt_temp_0 | 2.45 | 11.24 | 11.28 | 4.59 |
| line | tt_temp_70 | 2.45 | 12.60 | 12.64 | 5.14 |
| loop | ff_hot | 1.6 | 8.42 | 8.45 | 5.27 |
| loop | ss_cold | 1.6 | 5.79 | 5.81 | 3.62 |
| loop | tt | 1.6 | 8.28 | 8.30 | 5.17 |
| mc | tt_sample_1 | 0.9 | 0.45 | 0.46 | 0.50 |
| mc | tt_sample_10 | 0.9 | 0.57 | 0.59 | 0.63 |
| mc | tt_sample_11 | 0.9 | 0.51 | 0.53 | 0.56 |
| mc | tt_sample_12 | 0.9 | 0.54 | 0.55 | 0.60 |
| mc | tt_sample_13 | 0.9 | 0.55 | 0.57 | 0.62 |
| mc | tt_sample_14 | 0.9 | 0.67 | 0.68 | 0.74 |
| mc | tt_sample_15 | 0.9 | 0.59 | 0.60 | 0.65 |
| mc | tt_sample_16 | 0.9 | 0.55 | 0.57 | 0.61 |
| mc | tt_sample_17 | 0.9 | 0.66 | 0.68 | 0.74 |
| mc | tt_sample_18 | 0.9 | 0.59 | 0.61 | 0.66 |
| mc | tt_sample_19 | 0.9 | 0.52 | 0.54 | 0.58 |
| mc | tt_sample_2 | 0.9 | 0.47 | 0.49 | 0.52 |
| mc | tt_sample_20 | 0.9 | 0.47 | 0.49 | 0.53 |
| mc | tt_sample_21 | 0.9 | 0.60 | 0.63 | 0.67 |
| mc | tt_sample_22 | 0.9 | 0.58 | 0.60 | 0.64 |
| mc | tt_sample_23 | 0.9 | 0.60 | 0.62 | 0.67 |
| mc | tt_sample_24 | 0.9 | 0.55 | 0.57 | 0.61 |
| mc | tt_sample_25 | 0.9 | 0.53 | 0.55 | 0.59 |
| mc | tt_sample_26 | 0.9 | 0.57 | 0.59 | 0.64 |
| mc | tt_sample_27 | 0.9 | 0.46 | 0.48 | 0.51 |
| mc | tt_sample_28 | 0.9 | 0.56 | 0.58 | 0.62 |
| mc | tt_sample_29 | 0.9 | 0.58 | 0.60 | 0.65 |
| mc | tt_sample_3 | 0.9 | 0.58 | 0.60 | 0.64 |
| mc | tt_sample_30 | 0.9 | 0.51 | 0.53 | 0.56 |
| mc | tt_sample_4 | 0.9 | 0.51 | 0.54 | 0.57 |
| mc | tt_sample_5 | 0.9 | 0.61 | 0.63 | 0.67 |
| mc | tt_sample_6 | 0.9 | 0.67 | 0.69 | 0.75 |
| mc | tt_sample_7 | 0.9 | 0.60 | 0.63 | 0.67 |
| mc | tt_sample_8 | 0.9 | 0.63 | 0.66 | 0.70 |
| mc | tt_sample_9 | 0.9 | 0.58 | 0.60 | 0.65 |
| novstart | ff_hot | 0.1 | 0.38 | 0.39 | 3.78 |
| novstart | ss_cold | 0.1 | 0.44 | 0.45 | 4.40 |
| novstart | tt | 0.1 | 0.45 | 0.47 | 4.51 |
| osc | ff_hot | 3 | 17.16 | 17.19 | 5.72 |
| osc | ss_cold | 3 | 10.30 | 10.34 | 3.43 |
| osc | tt | 3 | 15.03 | 15.07 | 5.01 |
| ota | ff_hot | 1 | 0.13 | 0.15 | 0.13 |
| ota | ss_cold | 1 | 0.14 | 0.16 | 0.14 |
| ota | tt | 1 | 0.10 | 0.11 | 0.10 |
| tempco | ff_hot | 2.4 | 12.80 | 12.84 | 5.33 |
| tempco | ss_cold | 2.4 | 8.04 | 8.07 | 3.35 |
| tempco | tt | 2.4 | 11.20 | 11.22 | 4.67 |
| trim | ff_hot | 5.65 | 3.98 | 4.00 | 0.70 |
| trim | ss_cold | 5.65 | 2.92 | 2.94 | 0.52 |
| trim | tt | 5.65 | 3.47 | 3.49 | 0.61 |

57 runs, 202.4 CPU-minutes of analysis in all
