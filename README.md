# turtle-tick

turtle-tick is an always-on 100 kHz clock for the sleep timer and housekeeping logic of a
power-management chip in SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 70 C and is
specified under 1 uA. A frequency-locked loop makes a switched MIM capacitor draw the same
current as a resistor at the same voltage, so the period is set by R and C alone:

    f = (I_C / I_R) / (R_tap * Cs)        R_tap = 2.03 Mohm at code 8, Cs = 5.03 pF

Two matched PMOS sources feed the res_high_po string (node vr, tapped by the trim into vtap)
and the sampled node vc, from which Cs takes Cs * V(vc) once a cycle. The OTA integrates
V(vc) - V(vtap) into vctrl, the vco runs at twice the clock, and nov divides it by two into the
non-overlapping phases that switch Cs.

```
 en --->+--------------+ run ---------------+-------------------+------------------+
        | nov: latch   |                    |                   |                  |
 +------+--+ vbp,vbn  +v--------------------v--+  vctrl   +------v-----+  ring   +-+----------------+
 |  bias   +--------->| core = rcnet + ota      +--------->|    vco     +-------->| nov: /2, phi1/2 +-- clk_out
 | beta    | bias_ok  | R string, 16-tap mux,   |          | 5 starved  |  (2f)   | + clock buffer  |
 | mult.   +--------->| Cs, TG switches, OTA    |<---------+ stages     |         +-----------------+
 +---------+          +----------^--------------+ phi1, phi2 (both polarities)
                        trim[3:0]
```

## Results

Figures from the schematic (transistors with junction areas and estimated wire loads) at
trim code 8. Run A is the sign-off run of 25 December 2026 (`signoff run
signoff/turtle_tick.toml` in a clean clone); runs B are single benches of the same design
(`signoff sim signoff/turtle_tick.toml BENCH --corner CORNER`), made where a bench changed
after run A; run C is the sign-off run of the final benches. The sign-off's own table is written to build/signoff/turtle_tick/spec/table.md
by `make test`. No figure here is from a model or an extracted layout.

| figure | tt, 1.8 V, 27 C | ss_cold, 1.62 V, 0 C | ff_hot, 1.98 V, 70 C | limit | run |
|---|---|---|---|---|---|
| frequency | 100.13 kHz | 82.34 kHz | 126.4 kHz (hunting) | 98 to 102 kHz at tt; 70 to 150 kHz | A, osc |
| supply current, locked | 0.421 uA | 0.317 uA | 0.603 uA | 1.0 uA at tt (0.5 uA stretch) | A, osc |
| start-up, worst of supply ramp and re-enable | 16 cycles | 15 cycles | 254 cycles (open) | 50 cycles | A, osc |
| phi1 duty | 49.90 % | 49.87 % | 50.24 % | | A, osc |
| clk_out's shortest pulse | 4.88 us | 6.00 us | 2.13 us | | A, osc |
| loop phase margin, code 8 | 64.4 deg (fc 1.85 kHz, f/54) | 24.0 deg (open) | hunts at 1.98 V and 70 C, 3.8 deg read (open) | 50 deg | A, loop |
| loop phase margin, codes 0 and 15 | 64.0 and 62.9 deg (f/54 and f/51) | not run | not run | 50 deg | B, `make loop-codes` |
| OTA gain, UGF, phase margin | 85.7 dB, 3.29 kHz, 74.4 deg | 85.6 dB, 2.60 kHz, 75.6 deg | 85.9 dB, 4.41 kHz, 72.3 deg | 55 deg | B, ota |
| OTA slew, rising and falling | 1.38, 1.29 V/ms | 1.06, 1.00 V/ms | 1.88, 1.75 V/ms | | B, ota |
| reference settling | 47.8 us | 154.7 us (open) | 52.6 us (open) | 50 us | A, bias |
| line shift, 1.62 to 1.98 V, at 0 C | 0.106 % | 0.595 % (open) | 0.162 % | 0.5 % | B, line (tt); C (ss_cold, ff_hot) |
| line shift, 1.62 to 1.98 V, at 70 C | 7.75 % (open) | 0.287 % | 5.34 % (open) | 0.5 % | B, line (tt); C (ss_cold, ff_hot) |
| temperature shift, 0 to 70 C | 3.75 % (open) | 3.95 % (open) | not measured | 3 % | B, tempco (tt); C (ss_cold) |
| frequency error sigma before trim, 30 samples | 0.706 % (mean +0.37 %) | | | 1.5 % | A, mc |
| best trim code's error, smallest step | 0.74 %, 3.63 % | 0.70 %, 3.61 % | 1.22 %, 3.65 % | 2 %, above 0 | B, trim |
| first clk edge, nov forced to clk = 1, run = 0 | 1.01 us | 1.01 us | 1.01 us | 10 us | A, novstart |

The mc and trim benches lock the core (rcnet and OTA, with bias) to a bench oscillator that
follows vctrl with the vco's gain, because the locked frequency is set by the core alone and
the whole circuit costs about 15 CPU-minutes a simulated millisecond. At 1.98 V and 70 C the
simulated divide-by-two toggles on both ring edges, so the loop hunts; the same deck with a
tighter truncation tolerance (trtol = 1) divides correctly, and the rows run there stay open
(see Design failures).

What is not met or not built yet is listed, with its reason and best figure, in
`signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable; taken while clk is low, so the clock always stops low |
| t0 .. t3 | input | static trim code, t3 the MSB; a higher code gives a higher frequency |
| clk_out | output | 100 kHz clock, 50 % duty |

## Tools and set-up

The project needs ngspice (45), Python 3 with NumPy and pytest, and `signoff`, the sign-off
command installed on this machine, which judges every bench against the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the pending list.

    make typ     # the whole circuit through a 1 ms supply ramp, 200 cycles and the start cases
    make test    # the measurement code's tests, then signoff run on signoff/turtle_tick.toml

`make ota`, `make loop`, `make mc` and the other bench names run one bench at tt
(CORNER=ss_cold or ff_hot for the others). `make loop-codes` runs the loop bench at trim
codes 0 and 15, which CI does not.

## Files

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, rcnet, ota, core, vco, nov, and the top turtle_tick |
| benches/ | ngspice decks, one a bench, the bench oscillator that locks the core alone (bench_clock.sp), and the measurement code that reads the decks' data (clockmeas.py, measure.py) |
| signoff/ | the sign-off configuration, the locked limits (copied unchanged) and the pending list |
| tests/ | tests of the measurement code; tests/faults holds the planted faults |
| docs/ | review table and design failures |
| docs/design_review.rst | the design review of the plan |
