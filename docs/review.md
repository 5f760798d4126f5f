# Review table

Each case of the design review (doc/design_review.rst) is covered by a run or a test. The
results below are from the sign-off run of the schematic, `signoff run signoff/turtle_tick.toml`,
made by `make test` in a clean clone on CI_DATE (CI_RUN), unless the line names another run.

| case | covered by | result now |
|---|---|---|
| DR1 loop phase margin | loop bench, every corner (loop_pm); k of the tuning input is stated in blocks/vco.sp | R_DR1 |
| DR2 start-up within 50 cycles | osc bench, worst of the ramp and re-enable starts, every corner (startup_cycles) | R_DR2 |
| DR3 frequency against phi1's duty | osc prints phi1's duty; line and tempco benches | R_DR3 |
| DR4 trim range | trim bench, every corner (trim_error, trim_monotonic) | R_DR4 |
| DR5 reset and dead reference | osc supply-ramp case; planted fault with the start-up branch left open, caught by bias_startup | R_DR5 |
| DR6 runt on disable | osc disables at each clock level and prints clk_out's shortest pulse | R_DR6 |
| DR7 re-enable with vc charged | osc case with en low for 1 ms, then high | R_DR7 |
| DR8 ready against the 50-cycle row | osc counts settling on nov's clk; tick_ctrl is not built | R_DR8 |
| DR9 simulation time | CI's wall time, printed by .ci/run | R_DR9 |
| SR1 enable latch locked with clk high | novstart bench from clk = 1, run = 0 (forced_start_en_high, forced_start_en_rising) | R_SR1 |
| SR2 crossover against trim | OTA tail follows the trim code; loop bench at code 8 in CI, codes 0 and 15 by `make loop-codes` | R_SR2 |

What is open is listed, with its reason, in signoff/pending.
