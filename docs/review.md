# Review table

Each case of the Design review is covered by a run or a test. Run C is the sign-off run of
25 December 2026 on the schematic (`signoff run signoff/turtle_tick.toml` in a clean clone, with
the options of signoff/turtle_tick.toml); runs B are single benches of the same design
(`signoff sim signoff/turtle_tick.toml BENCH --corner CORNER`), made where a bench changed after
run C or where CI does not run it; run D is the osc bench at tt with reltol 1.1e-4; run E is the
CI run of 26 December 2026 (`.ci/run` in a clean clone), whose figures equal run C's except the
ota bench's (mended since run C); runs T are
the tolerance study of docs/simulation.md; run X is `make corners` (docs/corners.md). Loop
figures at codes 0 and 15 are runs B with Gear at reltol 1e-3, before the options changed. What
is open is listed, with its reason, in signoff/pending.

| case | covered by | result now |
|---|---|---|
| DR1 loop phase margin | loop bench, every corner (loop_pm); k of the tuning input is stated in blocks/vco.sp | 80.8 deg at f/50 (tt), 73.7 deg at f/47 (ss_cold), 73.0 deg at f/60 (ff_hot), run C |
| DR2 start-up within 50 cycles | osc bench, worst of the supply-ramp and re-enable starts, every corner (startup_cycles) | 28, 29 and 22 cycles at tt, ss_cold, ff_hot (run C); 28 in run D |
| DR3 frequency against phi1's duty | osc prints phi1's duty; line and tempco benches | duty 49.66 % (tt), 49.66 % (ss_cold), 49.87 % (ff_hot), run C; a 95 ns longer gap moved the frequency by +0.43 % (runs T) |
| DR4 trim range | trim bench, every corner (trim_error, trim_monotonic) | best code within 0.26, 0.55 and 1.26 %, smallest step 3.54, 3.54 and 3.60 % at tt, ss_cold, ff_hot (run C) |
| DR5 reset and dead reference | osc supply-ramp case; planted fault with the start-up branch left open, caught by bias_startup | ramp start 24 cycles at tt (run C); the fault is caught (settle_us 1180 us, the reference never starts), run C |
| DR6 runt on disable | osc disables at each clock level and prints clk_out's shortest pulse | shortest pulse 4.79, 5.72 and 3.90 us at tt, ss_cold, ff_hot; the clock stops low at every corner (run C) |
| DR7 re-enable with vc charged | osc case with en low for 50 us, then high | re-enable settles in 28, 29 and 22 cycles at tt, ss_cold, ff_hot (run C) |
| DR8 ready against the 50-cycle row | osc counts settling on nov's clk | tick_ctrl is not built; listed |
| DR9 simulation time | CI's wall time, printed by .ci/run; docs/simulation.md | run E, the CI run of 26 December 2026, took 936 s on 8 cores (113.8 CPU-minutes of analysis); run C took 2317 s before the ota bench was mended |
| SR1 enable latch locked with clk high | novstart bench from clk = 1, run = 0 (forced_start_en_high, forced_start_en_rising) | first clk edge 1.01 us after en, both cases, every corner (run C) |
| SR2 crossover against trim | OTA tail follows the trim code; loop bench at code 8 in CI, codes 0 and 15 by `make loop-codes` | tt 80.4 and 84.1 deg, ss_cold code 15 80.7 deg, ff_hot 83.2 and 98.4 deg (scattered) at codes 0 and 15 (runs B); ss_cold code 0 gives no crossover above the bench's lowest tone; listed |
| RV1 divider lands in its other state inside one step | dynamic master-slave divider (blocks/nov.sp); own row divide_exact on osc.divide_errors, every corner; short bench at every crossing (run X); osc at tt with reltol 3x tighter (run D) | 0 divide errors at tt, ss_cold, ff_hot (run C) and in run D; osc at tt 99.596 kHz (run C) against 99.612 kHz (run D), 0.017 % apart; current 0.430 against 0.432 uA; start-up 28 and 28 cycles. The trapezoidal rule at reltol 1e-3 miscounts (78 errors in 1.2 ms, runs T), which is why CI runs it at 3.3e-4. 0 divide errors at all 18 crossings (run X), but at ff_162_0 and sf_162_0 the ring itself misses one cycle at CI's options and not at reltol 1.1e-4 (start-up 64 and 61 cycles against 35 and 29); listed |
| RV2 simulation cost | docs/simulation.md (run E's table and runs T) | whole circuit 2.9 CPU-min a simulated ms at tt in the CI run (osc, run E), 2.8 in runs T, against an aim of 1.5; listed after three attempts. CI took 936 s (run E) |
| RV3 temperature compensation | itc generator in blocks/bias.sp, string scaled in blocks/rcnet.sp; restc bench (one resistor each) | res_high_po +521 ppm/K, res_generic_po +899 ppm/K (run B, restc), so a series cancel cannot work; temp_shift 0.43, 1.06 and 0.94 % at tt, ss_cold, ff_hot (run C), against the 3 % limit and a 1 % aim missed at ss_cold (listed) |
| RV4 loop margin at ss_cold | vcotune (k_ring), ota bench read at out = 0.9 and 0.65 V, loop bench | k_ring 2.99, 3.85, 2.48 /V at 200 kHz (run B, vcotune); OTA 93.8, 94.3, 93.2 deg at both levels (runs B); loop 80.8, 73.7, 73.0 deg (run C) after a nulling resistor in the Miller path (see Design failures) |
| RV5 bias start-up at ss_cold | bias bench (bias_startup), planted open start-up branch | 22.8, 29.5, 20.1 us at tt, ss_cold, ff_hot; bias_ok 31 to 34 us after run; fault caught at every corner (run C) |
| RV6 line and tempco windows after settling | line steps 1.8, 1.62, 1.98, 1.8 V at 0.6, 1.03 and 1.46 ms; tempco locks 0.8 ms at each temperature | the loop settles within 2 % in 22 to 29 cycles (run C); line return to 1.8 V differs from the first 1.8 V figure by 0.06 % (tt, 0 C) at most 0.21 % (ff_hot, both temperatures), run C |
| RV7 non-overlap | starved delays in nov; own row phase_gap on osc, a lower bound from the samples; novstart prints nov's own gap | nov alone 43.3, 58.5, 27.0 ns (run C, novstart); whole circuit at tt 21.7 ns in run D; at CI's options one solver step can hold both edges, so the bound is -17.7 ns (run C data); listed |

## Drawn core

Run F is `signoff run signoff/turtle_tick.toml` on the drawn core of 26 December 2026 (this
machine, with other runs beside it); runs L are `signoff run signoff/core.toml` and `make lvs`
on the same GDS.

| item | covered by | result now |
|---|---|---|
| core drawn by one klayout.db script, common-centroid pair and branch sources, interdigitated string, labelled ports | layout/core.py (`make layout`); docs/core_layout.png | 245 devices, 257.6 x 152.3 um (0.0392 mm2, listed against the 0.03 mm2 budget); pair in A B B A B A A B fingers, branch sources R C C R, string units and trimmed segments alternating |
| zero DRC errors, LVS match | signoff/core.toml: drc (KLayout's sky130A_mr.drc and Magic's full rules), lvs (Magic and netgen) | 0 markers, match (runs L) |
| extraction, simulated in place of the schematic | `make pex`; layout key and extracted netlist in both configurations | Magic's netlist with couplings under 1 fF lumped; osc at tt 0.09 % from Magic's own netlist, 0.019 % from reltol 1.1e-4 (docs/simulation.md) |
| one row on the core alone, three corners | core_freq_locked on corefreq (core locked to the bench clock, bias as fixtures) | 95.3, 78.8 and 118.3 kHz at tt, ss_cold, ff_hot (runs L, first cut of Cs); limit 70 to 150 kHz |
| planted layout faults | tests/faults/layout_join_open.patch (lvs), layout_contact_open.patch (make check-heads) | both caught (runs L); the missing contact is invisible to LVS (listed as a tool row) |
