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

Figures at tt, 1.8 V, 27 C, trim code 8, from the schematic (transistors with junction areas
and estimated wire loads). Each names the bench that made it; the runs are `signoff sim
signoff/turtle_tick.toml BENCH --corner tt`. The sign-off's own table is written to
build/signoff/turtle_tick/spec/table.md by `make test`.

RESULTS_TABLE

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
| doc/ | the design review of the plan |
