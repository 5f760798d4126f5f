Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation. The first
round produced DR1 to DR9, the second SR1 and SR2. Each case below held for the plan; the
current result of its test is in the Review table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The loop crosses at GBW times k; with a bare weak-inversion ring (k about 5.5) and the
       vc pole at 1.5 times the crossover, the phase margin goes negative.
     - high
     - Degenerated tuning input (k about 0.6), vc pole at least 3 times the crossover, OTA
       second pole and Miller zero at least 10 times it.
     - loop bench, every corner (loop_pm)
   * - DR2
     - From a fixed vctrl preset and an OTA that must slew 0.4 V at 0.5 V/ms, settling to 2 %
       takes 48 to 80 cycles.
     - high
     - Crossover at least f/65 with GBW referenced to R and MIM; power-down grounds vctrl and
       presets the OTA's first stage; a replica of the tuning device drives vctrl until bias_ok.
     - osc bench from a supply ramp and from re-enable (startup_cycles)
   * - DR3
     - The ripple on vc makes f follow phi1's duty (0.2 to 0.37 % of f per 1 % of duty), and a
       starved ring's duty drifts with supply.
     - medium
     - The ring runs at 2f and nov divides it by two; C_f in MIM makes the offset a capacitor
       ratio, set at code 8.
     - osc prints phi1's duty; line and tempco benches
   * - DR4
     - The 3.5 % ladder did not cover the RC corners once itc's shift and spread were added.
     - medium
     - Taps at R8 * 1.037^(8 - code), R8 = 2 Mohm / (1 + itc/I).
     - trim bench, every corner (trim_error, trim_monotonic)
   * - DR5
     - With en tied high through a supply ramp the logic starts anywhere, and a dead reference
       leaves the ring running open loop.
     - high
     - bias gives bias_ok; the logic is reset by run and bias_ok.
     - osc supply-ramp case; planted fault with the start-up branch open (bias_startup)
   * - DR6
     - en falling while clk is high cuts a runt on clk_out.
     - medium
     - A latch passes en to run only while clk is low; the stopped state has clk low.
     - osc disables at each clock level and prints clk_out's shortest pulse
   * - DR7
     - After a short power-down vc keeps its charge and the first error is +30 % in f.
     - medium
     - While run is low phi1 and phi2 are both on and vr is grounded.
     - osc case with en low for 1 ms, then high
   * - DR8
     - ready opening at cycle 66 fails the 50-cycle row once settling is measured at clk_out.
     - medium
     - ready and the clock gate open at cycle 48; settling is counted on nov's clk.
     - osc counts on nov's clk; the logic is not built yet
   * - DR9
     - Full locks for every point need 115 to 450 core-minutes against a 30-minute CI.
     - medium
     - A simulated-time budget for each bench: supply and codes stepped inside one lock,
       faults on short benches. The whole circuit simulates at about 15 CPU-minutes a
       millisecond, so mismatch and trim lock the core alone to a bench oscillator.
     - CI's wall time, printed by .ci/run
   * - SR1
     - The en latch is transparent only while clk is low and nothing resets the divide-by-two
       flop, so a power-up or disable race leaving clk = 1 with run = 0 keeps the clock dead.
     - high
     - The flop is cleared while run is low, and the latch is open only while clk and ring
       are both low, so a stopped clock always passes en.
     - novstart bench from clk = 1, run = 0 with en high and with en rising (own rows
       forced_start_en_high, forced_start_en_rising)
   * - SR2
     - With a fixed OTA gm the loop crossover moves as R_tap cubed against f, about fivefold
       over the trim: code 0 loses phase margin and code 15 settles too slowly.
     - high
     - The OTA's tail follows the trim code (0.43 to 2.15 of code 8 against the ideal 0.42 to
       2.14), which holds the crossover near a fixed fraction of f.
     - loop bench at code 8 at every corner; codes 0 and 15 by make loop-codes, run at tt
