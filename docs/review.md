# Review table

Each case of the Design review is covered by a run or a test. Run A is
the sign-off run of 25 December 2026 on the schematic (`signoff run signoff/turtle_tick.toml`
in a clean clone); runs B are single benches of the same design, made where a bench changed
after run A (`signoff sim signoff/turtle_tick.toml BENCH --corner CORNER`). What is open is
listed, with its reason, in signoff/pending.

| case | covered by | result now |
|---|---|---|
| DR1 loop phase margin | loop bench, every corner (loop_pm); k of the tuning input is stated in blocks/vco.sp | tt 64.4 deg at f/54 (run A); ss_cold 24.0 deg, open; ff_hot hunts at 1.98 V and 70 C (the divider), open |
| DR2 start-up within 50 cycles | osc bench, worst of the supply-ramp and re-enable starts, every corner (startup_cycles) | tt 16, ss_cold 15 cycles (run A); ff_hot 254 cycles, open, because the simulated divider toggles on both edges at 1.98 V and 70 C |
| DR3 frequency against phi1's duty | osc prints phi1's duty; line and tempco benches | duty 49.90 % (tt), 49.87 % (ss_cold), 50.24 % (ff_hot), run A; line_shift open at 70 C and 1.98 V for the divider |
| DR4 trim range | trim bench, every corner (trim_error, trim_monotonic) | best code within 1.22 %, smallest step 3.61 %, runs B; met at every corner |
| DR5 reset and dead reference | osc supply-ramp case; planted fault with the start-up branch left open, caught by bias_startup | ramp start 16 cycles at tt (run A); the fault is not yet caught, because bias_startup also fails at ss_cold (154.7 us) and ff_hot (52.6 us) without it; listed |
| DR6 runt on disable | osc disables at each clock level and prints clk_out's shortest pulse | shortest pulse 4.88 us at tt, 6.00 us at ss_cold, 2.13 us at ff_hot (hunting); the clock stops low at every corner (run A) |
| DR7 re-enable with vc charged | osc case with en low for 1 ms, then high | re-enable settles in 14 cycles at tt, 9 at ss_cold, 56 at ff_hot (run A) |
| DR8 ready against the 50-cycle row | osc counts settling on nov's clk | tick_ctrl is not built; listed |
| DR9 simulation time | CI's wall time, printed by .ci/run | run A took 6111 s on 8 cores with other runs beside it; the 30-minute aim is listed |
| SR1 enable latch locked with clk high | novstart bench from clk = 1, run = 0 (forced_start_en_high, forced_start_en_rising) | first clk edge 1.01 us after en, both cases, every corner (run A) |
| SR2 crossover against trim | OTA tail follows the trim code; loop bench at code 8 in CI, codes 0 and 15 by `make loop-codes` | tt: 64.0, 64.4, 62.9 deg at codes 0, 8, 15 with f/fc 54, 54, 51 (runs A and B); other corners not run at codes 0 and 15, listed |
