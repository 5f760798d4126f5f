# Review table

Each case of the Design review is covered by a run or a test. Run M is the CI run of 26
December 2026 that added the model bench and the logic's replay (`.ci/run` in a clean clone of
1d2d6e8, `signoff run` on signoff/turtle_tick.toml and signoff/core.toml with the options of
signoff/turtle_tick.toml), with the core as drawn and extracted and tick_ctrl's input pins on
nov's clk; run G is the CI run before the logic (a bench flip-flop's clock pin on clk); run C is
the sign-off run of 25 December 2026 on the schematic core, before the run latch was changed
(see Design failures, Run latch flipped inside one solver step); run H is the osc bench of run
G's design at tt with reltol 1.1e-4; runs T are the tolerance study of docs/simulation.md; run I
is the CI run that added the logic benches; run X is `make corners` of 26 December 2026 on run
G's design (docs/corners.md); run K is `make loop-codes` at tt, ss_cold and ff_hot on run G's
design, outside CI; runs P2 and PT are `make model` on the final design and its tolerance check at tt
(docs/simulation.md). Runs S1 to S7, AB, O and O2 are `signoff sim` runs of 26 and 27 December
2026 on the design with the w = 1 string, the two-part itc and the bench clock with nov's gap,
on an 8-core 2 GHz machine with other runs beside them (docs/simulation.md names each); runs BC
are the bench clock's fit to nov, and run X now is `make corners` of 27 December 2026 on that
design (docs/corners.md); run Z is the CI run of that design. Runs L1 to L3 are the osc bench,
the model bench (both at tt, ss_cold and ff_hot) and `make logic` with `make flow` on the logic
mended for a power-up with en high (the datasheet names each).
What is open is listed, with its reason, in signoff/pending.

| case | covered by | result now |
|---|---|---|
| DR1 loop phase margin | loop bench, every corner (loop_pm); k of the tuning input is stated in blocks/vco.sp | 82.3 deg at f/59 (tt), 71.5 deg at f/37 (ss_cold), 119.3 deg at f/66 (ff_hot), run Z; the phase scatters between neighbouring tones (at ff_hot -87.6, -60.7 and -110.1 deg at 1, 2 and 3 kHz), so the ff_hot figure is the scatter's, not the loop's; a reading that stands comes with the next repairs (RV13) |
| DR2 start-up within 50 cycles | osc bench, worst of the supply-ramp and re-enable starts, every corner (startup_cycles) | 11, 20 and 19 cycles at tt, ss_cold, ff_hot (run Z); every crossing within 23 cycles (run X) |
| DR3 frequency against phi1's duty | osc prints phi1's duty; line and tempco benches; the bench clock's gap follows nov's (RV12) | duty 49.67 % (tt), 49.68 % (ss_cold), 49.89 % (ff_hot), run Z; a 95 ns longer gap moved the frequency by +0.43 % (runs T) |
| DR4 trim range | trim bench, every corner (trim_error, trim_monotonic); trim at the extreme crossings in signoff/fetcorners.toml and at every crossing in `make corners` | best code within 0.34, 1.52 and 1.46 %, smallest step 3.79, 3.80 and 3.81 % at tt, ss_cold, ff_hot (run Z); at least 1.22 % to spare at both ends over every crossing (run X) |
| DR5 reset and dead reference | osc supply-ramp case; planted fault with the start-up branch left open, caught by bias_startup | ramp start 11 cycles at tt (run Z); the fault is caught (run Z's faults check) |
| DR6 runt on disable | osc disables at each clock level; clk_out through tick_ctrl's clock gate, counted for runts from the logic's replay | clk_out: 0 runts and low after both disables at every corner; nov's clk stops low, its shortest pulse on disable 4.87, 6.13 and 3.73 us (run Z) |
| DR7 re-enable with vc charged | osc case with en low for 50 us, then high | re-enable settles in 11, 15 and 19 cycles at tt, ss_cold, ff_hot (run Z) |
| DR8 ready against the 50-cycle row | tick_ctrl counts from the rise of run and bias_ok and raises ready on cycle 48; bias_ok comes before clk's first edge at every corner; osc replays the run's clk, run and bias_ok into tick_ctrl's kit-cell netlist (benches/logicreplay.py); tests/logic/tb_tick_ctrl.sv around the model (logic_bench); the model bench at code 11 | ready on cycle 48, clk_out's first edge on 49, after both starts at every corner, no runt (run L1, osc); the same at code 11 at every corner in the model bench, model and transistors alike (run L2); 0 failures in the logic bench (run L3) |
| DR9 simulation time | CI's wall time, printed by .ci/run; docs/simulation.md | run Z took 2387 s on an 8-core 2 GHz machine with nothing else running (290 CPU-minutes of analysis in its three configurations), against the architecture's 30 minutes (ci_time, listed); the review measured 6581 s and SIGNOFF FAIL on such a machine for e55979a; run Z4, the same code on the same machine later, failed when osc at tt ran past signoff's 30 minutes (docs/simulation.md) |
| SR1 enable latch locked with clk high | novstart bench from clk = 1, run = 0 (forced_start_en_high, forced_start_en_rising) | first clk rising edge 6.01 us after the start with en already high (en sets run at once, so clk starts high for 1 us until ring's first edge), 1.01 us after en rises; every corner (run Z) |
| SR2 crossover against trim | OTA tail follows the trim code; loop bench at code 8 in CI, codes 0 and 15 by `make loop-codes` | 65.8 and 78.9 deg at tt, 69.1 and 73.8 deg at ss_cold, 71.5 and 79.0 deg at ff_hot, codes 0 and 15, crossover 1.32 to 2.66 kHz (run K, on run G's design; not rerun since); limit 50 deg, design target 55 deg |
| RV1 divider lands in its other state inside one step | dynamic master-slave divider and a run that en holds without a latch (blocks/nov.sp); own row divide_exact on osc.divide_errors, every corner; short bench at every crossing (run X); the whole circuit at reltol 3x tighter (runs O) | 0 divide errors at tt, ss_cold, ff_hot (run Z) and at all 18 crossings, each settling within 23 cycles (run X); the whole circuit over 1.0 ms at tt 100.313 against 100.276 kHz at reltol 1.1e-4 (0.037 %, runs O). The trapezoidal rule at reltol 1e-3 miscounts (78 errors in 1.2 ms, runs T), which is why CI runs it at 3.3e-4 |
| RV2 simulation cost | docs/simulation.md | the whole circuit 27 % cheaper than e55979a's side by side (run AB); 8.5 CPU-minutes a simulated ms at tt in run Z (osc) on an 8-core 2 GHz machine, against an aim of 2.5 on the machine of run M (5.6 there); listed (sim_cost) after three attempts |
| RV3 temperature compensation | itc generator in blocks/bias.sp (two parts since RV8), string in blocks/rstring.py; restc bench (one resistor each) | res_high_po +521 ppm/K, res_generic_po +899 ppm/K (restc, a single bench run), so a series cancel cannot work; temp_shift 0.50, 0.59 and 0.73 % at tt, ss_cold, ff_hot (run Z), 0.48 to 0.61 % at the five FET corners (run S6), under the 1 % aim and the 3 % limit |
| RV4 loop margin at ss_cold | vcotune (k_ring), ota bench read at out = 0.9 and 0.65 V, loop bench | k_ring 2.99, 3.85, 2.48 /V at 200 kHz (vcotune, single runs); OTA 93.8, 94.3, 93.2 deg at both levels (run Z); loop 82.3, 71.5, 119.3 deg (run Z, see DR1) after a nulling resistor in the Miller path (see Design failures) |
| RV5 bias start-up at ss_cold | bias bench (bias_startup), planted open start-up branch | 28.4, 35.7, 24.5 us at tt, ss_cold, ff_hot; bias_ok 34 to 38 us after run; fault caught (run Z); 9.2 to 41.0 us over the crossings (run X); under mismatch 22.9 to 53.6 us over nine samples at tt (run S7; bias_startup_mismatch, listed) |
| RV6 line and tempco windows after settling | line and tempco lock core and bias to the bench clock (no ring kick): line steps 1.8, 1.62, 1.98, 1.8 V at 0.6, 0.9 and 1.2 ms, tempco locks 0.7 ms at each temperature; the whole circuit's versions (linetop, tempcotop) outside CI | line shift at most 0.206 % (ss_cold, 0 C); the return to 1.8 V within 0.12 % of the first 1.8 V figure (run Z); linetop at tt 0.172 %, tempcotop 0.366 % against tempco's 0.500 % (run S8) |
| RV7 non-overlap | starved delays in nov; own row phase_gap on osc, a lower bound from the samples; novstart prints nov's own gap | nov alone 44.5, 62.6, 30.3 ns (run Z, novstart); whole circuit at CI's options -20.4, 27.5, -17.2 ns (run Z), -14.3, -25.1, -13.8 ns (run L1), where one solver step can hold both edges; listed |
| Model against the transistors | the model bench (benches/model.py), every corner (model_agreement): the fit from block runs on the bench clock with nov's gap, the model with tick_ctrl in Icarus and the whole circuit at code 11, which the fit skips | agreement 0.015, 0.146 and 0.078 % at tt, ss_cold and ff_hot (run Z; 0.74, 0.79 and 0.78 % in run P2 with the earlier bench clock); the planted fault trim_bus_reversed is now caught by freq_short on the short whole-circuit run at tt (run Z's faults check) |
| RV9 power-up with en high | every flop cleared while run or bias_ok is low, the clock gate's clock held low meanwhile (rtl/tick_ctrl.sv); tests/logic/tb_powerup.sv from unknown and definite power-up states, with and without nov's partial pulse (logic_powerup, and logic_reset's unknown outputs); osc's replay from unknown flops at power-up; planted fault logic_powerup_reset | 0 failures and 0 unknown outputs (run L3); ready on cycle 48 and clk_out's first edge on 49 after the supply ramp with en high at every corner, the partial pulse held off clk_out (run L1) |
| RV8 frequency follows the FET corner, trim misses the crossings | the string in w = 1 columns (blocks/rstring.py: the poly-CD share 1.1 % against 3.3 % at w = 0.35) and a two-part itc in bias (an hvt PMOS part that rises at ss and falls at ff, an lvt NMOS part that carries most of the temperature slope); signoff/fetcorners.toml, in CI: freq_fet_corners (mc at tt, ss, ff, sf, fs, res and cap nominal, 1.8 V, 27 C), trim_error_crossings, trim_monotonic_crossings and trim_spare_crossings (trim at ff with res and cap high, 1.98 V, 70 C, and ss with them low, 1.62 V, 0 C); `make corners` runs trim at every crossing | code 8: 100.35 (tt), 100.30 (ss), 100.12 (ff), 100.85 (sf), 100.77 (fs) kHz, within +-0.37 % of their mean (run S3; the review read 102.0, 107.9, 95.8, 104.6, 99.2); at the extreme crossings code 8 reads 77.87 and 132.86 kHz, code 15 reaches 101.22 kHz and code 0 98.40 kHz, 1.22 and 1.60 % beyond 100 kHz, steps at least 3.75 % (run S2); every crossing in docs/corners.md (run X); temperature shift from 0 to 70 C at 1.8 V: 0.50 (tt), 0.48 (ss), 0.61 (ff), 0.59 (sf), 0.50 % (fs) (run S6), 0.59 and 0.73 % at ss_cold and ff_hot (run S4), under the 1 % aim |
| RV12 bench clock's gap sets a 0.6 % offset | benches/bench_clock.sp: the gap from a copy of nov's starved delay unit and of its sensing device as a diode (gap = 6.2 ns + 4.28 fF x vsg / i), 1 ns edges, the phases on the wire loads directly | gap within 4.2 ns of nov's with its real loads at tt, ss, ff, sf, fs and all 18 crossings (35.1 against 35.3 ns at tt, 42.5 against 38.3 ns at sf, the largest miss), edges 1.0 to 1.1 ns against nov's 0.15 to 1.6 ns (runs BC); mc at tt 100.36 against 101.02 kHz with the old clock (-0.65 %); the model against the whole circuit at code 11: 0.015 % at tt (run S5; 0.74 % in run P2) |
| RV15 CI passes only on a fast machine | the profile and cuts in docs/simulation.md: fewer kit devices in bias and the core, merged chains in the extracted netlist, line and tempco on core and bias with the bench clock, the trim bus's fault on the short whole-circuit run at tt, the sign-off runs pinned to the cores, the FET corners' rows in a configuration of their own beside the others | run Z: CI in 2387 s on an 8-core 2 GHz machine (the review's run of e55979a on such a machine: 6581 s, SIGNOFF FAIL); on that kind of machine trim at tt 12.5 CPU-minutes (897 s in the review), loop at tt 12.7 (1755 s), an mc sample at most 1.6 (136 s), line 1.5 to 2.7 and tempco 2.7 to 3.3 (past 30 minutes in the review), osc at tt 25.6 (past 30); the short whole-circuit bench 27 % cheaper side by side (run AB); sim_cost, run_time and ci_time listed |

## Drawn core

Runs L are `signoff run signoff/core.toml` and `make lvs` on the drawn core; run Z's
signoff/core.toml part is the latest of them.

| item | covered by | result now |
|---|---|---|
| core drawn by one klayout.db script, common-centroid pair and branch sources, interdigitated string, labelled ports | layout/core.py (`make layout`); docs/core_layout.png | 276 devices, 274.7 x 139.3 um (0.0383 mm2, within the 0.045 mm2 the revisions allow, listed against the first aim of 0.03 mm2); pair in A B B A B A A B fingers, branch sources R C C R, the string's 17 units and 15 trimmed segments alternating in w = 1 columns |
| zero DRC errors, LVS match | signoff/core.toml: drc (KLayout's sky130A_mr.drc and Magic's full rules), lvs (Magic and netgen) | 0 markers, match (run Z) |
| extraction, simulated in place of the schematic | `make pex`; layout key and extracted netlist in both configurations | Magic's netlist with couplings under 1 fF lumped; osc at tt 0.09 % from Magic's own netlist on the earlier design (docs/simulation.md); the series chains of w = 0.35 columns merged into one device each (layout/reduce_pex.py: 82 columns in run Z) |
| one row on the core alone, three corners | core_freq_locked on corefreq (core locked to the bench clock, bias as fixtures) | 100.49, 80.73 and 128.65 kHz at tt, ss_cold, ff_hot (run Z); limit 70 to 150 kHz |
| planted layout faults | tests/faults/layout_join_open.patch (lvs), layout_contact_open.patch (make check-heads) | both caught (run Z); the missing contact is invisible to LVS (listed as a tool row) |
