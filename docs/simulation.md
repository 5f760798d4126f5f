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
