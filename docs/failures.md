# Design failures

Each entry gives what was seen, its cause and the fix.

## Divider toggled on both ring edges in the whole circuit
The toggle flop in nov divided correctly with a pulse source on ring but toggled or skipped
edges once the vco drove it. Two causes were found. ngspice's default charge tolerance
(chgtol = 1e-14 C) is larger than the charge on a femtofarad logic node, so the step control
ignored those nodes. With that fixed, the trapezoidal rule still flipped the flop's internal
latch in quiet stretches between edges (its point-to-point oscillation on stiff nodes), and Gear
integration at reltol = 1e-3 skipped toggles. Fix: every bench runs with
`reltol=1e-4 chgtol=1e-16 method=gear`, and the flop nodes carry 10 fF each. Runs at coarser
settings (trapezoidal or Gear, reltol 2e-4 to 1e-3, 2 to 30 fF) all showed wrong edges within
0.2 ms. At reltol = 1e-3 the whole cascade from ring to q switched inside one 25 ns step, and
with the capacitor currents that small against the gates' the output latch settled in either
state. A kit flip-flop (sky130_fd_sc_hd__dfrbp_1) in place of the six-NAND flop failed the
same way. Only the local truncation tolerance matters: reltol = 1e-3 with trtol = 1 divides
correctly, trtol = 2 does not. Device bypass (`bypass=1`) changes no edge over 0.4 ms and
saves about a quarter of the time, which is still about 15 minutes of CPU a simulated
millisecond of the whole circuit on a loaded machine.
Superseded: the dynamic divider below no longer hinges on the solver's step, and the options
were chosen again for the frequency's own convergence (see Frequency moved with the solver's
current tolerance).

## Master-slave flop raced on slow clock edges
The first nov flop was a transmission-gate master-slave clocked by ring and its inverse; with
15 ns ring edges both latches were open together. Fix: an edge-triggered six-NAND flop clocked
by a sharpened copy of ring (an l = 1 inverter, then a minimum inverter), because the flop's
NAND3 inputs have different thresholds and a slow falling clock can set it.

## vctrl preset fought by the OTA
The preset replica set vctrl to 0.33 V instead of 0.72 V: with vc charging freely before the
first clock, the OTA's input pair steered its whole tail into the load diode, and the second
stage sank about 65 nA against the replica's 50 nA. Fix: the OTA's second stage is switched off
while its run input is low, so the replica alone drives vctrl during the preset.

## vctrl preset too slow for the hand-over
One replica (50 nA, about 5 Mohm source impedance) charged the Miller capacitor on vctrl with a
time constant near 25 us, and bias_ok ended the preset 4 us after run. Fix: two replicas in
parallel (100 nA), and bias_ok held off by one unit into 1 pF (about 40 us at tt). The hold-off
moves the reference by more than 2 % when bias_ok rises, which lengthens bias.settle_us.

## Ring in a small-swing oscillation
The vco at first oscillated at about 650 kHz with 500 nA: the l = 0.5 stage switches both
carried the full starving current over most of the swing, and the degeneration was too short.
Fix: stage switches at l = 1, Rdeg at l = 4800, and the ring parked while run is low.

## Ring never started from a DC operating point with run high
With run high at t = 0 the operating point is the ring's metastable point. Fix: every bench
raises en (and with it run) after the operating point, as the real start-up does.

## Restorer current
The restorer drew 23 nA while its internal node crept into the output inverter's conduction
band. Fix: its starvers at three times the stage current (16 nA).

## Quasi-open-loop gain read 38 dB
The 1000 kohm DC feedback of the reference bench loaded the OTA's second stage (about 1 Gohm
output resistance). Fix: 1 Tohm with the same 1 F.

## Narrow and long devices
A w = 4 PMOS gave 1.6 times a w = 1 unit, not 4 (narrow-width effect), and w = 1.33 gave 1.06
times. Fix: every mirror is built from repeated w = 1 fingers, with ratios set by count or by
length. Lengths above 20.2 um have no model: long devices are series stacks. nfet and pfet of
w = 0.42 with l from 8 to 20 um stop the ss corner (negative Pclm): none is used.

## OTA tail trim
A fixed tail plus 1, 2, 4, 8 weights can only follow 1.115^(code-8) within 20 to 25 %. Fix: t3
adds a scaled copy of the whole trimmed stack, which brings the worst error to -6.7 %.

## Bias start-up
A hard start-up kick on vbp overshot to about 900 nA with a 60 to 90 us tail, and a split kick
to vss latched the reference at 0.7 to 1 uA with bias_ok low. Fix: the start-up moves charge
from vbp into vbn, the sense has a four-unit pull-up, and an off NMOS's leakage holds the sense
low while the reference is dead (without it the sense floated up during a slow ramp at ss_cold).
The bias bench needs Gear integration: the trapezoidal rule made the measured current ring.

## CI over its time limit
With every bench on the whole circuit, CI needed about 58 simulated milliseconds, near 900
CPU-minutes, more than eight cores give in two hours, and the first runs of osc, line, tempco
and loop stopped at signoff's 30-minute default. Fix: the mc and trim benches lock the core
(rcnet and OTA, with bias) to a bench oscillator that follows vctrl with the vco's gain, since
the locked frequency is the core's alone; the whole-circuit benches keep their own run limits
(`minutes`), and osc ends 0.25 ms sooner.

## Bench oscillator's cycle counter started at 2220
The counter is a 1 F capacitor charged by the frequency. Its leak of 1e15 ohm left the
operating point at a large value (a 1e-16 residue of the run gate times the leak). Fix: the
counter is emptied while run is low.

## Trim bench ended in an error after its whole run
ngspice's vecmin and vecmax take a vector; min and max take two arguments. The trim deck
called min on a vector, so a 15-minute run gave no figure. Fix: vecmin.

## Frequency error sigma 1.71 % before trim
The mismatch row was missed at 1.71 % (limit 1.5 %) with a 36 um2 input pair and load, and
80 um2 a branch. With the OTA's pair and load at 144 um2 it fell to 1.49 %, which put most of
the rest in the branch sources. Fix: both (the branch sources as eight strings of two units,
320 um2 a branch).

## Divider toggled on both ring edges at 1.98 V and 70 C
The line bench at tt and 70 C showed 106 kHz at 1.98 V against 97.7 kHz at 1.8 V, and the
whole circuit at ff_hot gave 34 clk edges against 51 ring edges in 0.3 ms, whatever the
solver options. Between ring edges nothing moves in nov, so the solver's steps grow to 40 to
60 ns; the ring's restorer then snaps inside one step, and the whole chain from ring to q moves
rail to rail in that one accepted step (seen at 62.25 us at tt: ring from 1.79 to 0.005 V, the
slave's q from 0 to 1.78 V in one 40 ns step). The truncation check accepts such a step, since
a femtofarad node's charge is within its tolerance. Solved that way, the new time point is
close to a DC solution, and a cross-coupled latch in its hold state has two, so Newton's
iterations, with the clock nodes swinging inside them, pick either. Both the six-NAND flop and
a static master-slave flop with two-phase clocks failed so, also with 10 fF on every node and
at reltol = 1e-4. Fix: a dynamic master-slave divider. Its master and slave each store their
level as charge on a 10 fF node that only an open l = 1 transmission gate can drive, clocked
by two non-overlapping phases that are plain functions of ring. At any time point the stored
node's equation is its capacitor's, so its value is the charge it held, however large the step
(and whatever the other nodes do inside it). Leakage of the l = 1 switches moves a stored node
by millivolts over a half period at 70 C, and run low clears the slave statically. It divides
exactly with Gear at reltol = 1e-3 at every corner and at 3.3e-4, over 0.3 ms and in the osc
bench. The trapezoidal rule at reltol = 1e-3 does not (78 errors in 1.2 ms at tt; its cause is
not yet found); at 3.3e-4 it divides exactly at tt, ss_cold and ff_hot over 1.2 ms.
A first cut with minimum-length switches lost its stored level through leakage within 3 us at
ff_hot (clk fell 2.7 us after each ring fall), which the l = 1 switches remove.

## OTA bench on a false operating point
With device bypass on, the OTA bench's operating point ended with vbp at 0.26 V and 6 mA
from the quasi-open-loop supply, after dynamic gmin stepping failed, and the AC figures were
read around it. Fix: the OTA bench, the one that reads figures at an operating point, turns
bypass off.

## Line and tempco windows assumed 100 kHz
The line and tempco decks measured 10 cycles from fixed times, which at 80 kHz (ss_cold) ran
past the next supply step or the end of the run, and tempco lost each temperature's figure
when the next transient opened a new plot. Fix: both decks write their clock to a file, and
measure.py takes the last 10 whole cycles before each step or the end, wherever the frequency
lies; trim counts the last 5 whole cycles of each code on the bench clock's phase.

## Starved delay collapsed by charge sharing
The first starved delay for the phase gap put the reference unit (w = 1, l = 20) below the
switch, so its large channel charge sat on the node between them at 0 V, and the slow node
dropped to it in 0.1 ns when the switch closed: a 0.8 ns gap. Fix: the unit's drain faces the
slow node and the switch sits below it, so only the unit's overlap loads that node; the unit is
l = 5 (about four units' current) for a gap of 20 to 60 ns.

## Frequency moved with the solver's current tolerance
With the exact divider in place, the whole circuit's locked frequency at tt still moved with
the options: 100.13 kHz at reltol = 1e-3, 99.87 at 3.3e-4 and 99.80 at 1.1e-4 (Gear, chgtol =
1e-16), and the core alone with the bench oscillator moved the same way. Neither slower phase
drivers (l = 1 output stages: 99.64 against 99.63 kHz) nor 10 fF on the starved delays' nodes
(gap 125 ns at both chgtol = 1e-15 and 3.3e-17, frequency still 0.10 % apart) removed it, so
the phases' edges and the gap were not the cause. Cause: ngspice's default current tolerance,
abstol = 1 pA, is 0.1 to 1 % of the currents that set the frequency here (25 nA units, a 6 nA
itc, the OTA's nA-level output into its Miller capacitor); the truncation check and Newton's
convergence test both floor at abstol, so every setting with the default converged to its own
answer, and tightening reltol alone hid that (Gear at 3.3e-4 and 1.1e-4 agreed within
0.01 %, around a value 0.2 % off). Fix: abstol = 1e-14 A. With it Gear and the trapezoidal rule
agree at reltol = 3.3e-4 (99.61 and 99.60 kHz), and the trapezoidal rule costs a third of Gear's
time (2.8 against 8.3 CPU-minutes a simulated ms on the loaded machine). The trapezoidal rule
at reltol = 1e-3 miscounts the divider (78 errors in 1.2 ms at tt), so the options are
reltol = 3.3e-4, chgtol = 1e-16, abstol = 1e-14, trapezoidal; Gear at 1e-3 divides exactly but
reads 0.3 % high. The bias bench keeps Gear (its own option line), since the trapezoidal rule
makes its measured current ring.

## Bias start-up let go at a tenth of its current
At ss_cold the start-up short from vbp into vbn stalled near 13 % of the final current, since
vbp sits 0.1 V below vbn there (at ff_hot it overcharged vbn), and the sense, four units
against a weak pull-down, released it early; the reference then crept on its own 18 us time
constant and settled within 2 % only after about 155 us. Device bypass doubled the bench's
tail on top (bypass off agrees with reltol = 1e-5). Fix: a kick that holds vbn near its final
level (a res_high_po from vdd into fourteen short diodes) and vbp near its own (a sink on that
level and a diode clamp), 0.80 to 0.86 of the final current at the three corners and without
overshoot, until a sense of three units against one finger degenerated by the reference
resistor trips; a switched copy of the reference that cuts its time constant to about 8 us
until bias_ok; the hold-off charged from that copy (bias_ok 31 to 34 us after run); bypass off
in the bias bench. settle_us is 22.8, 29.5 and 20.1 us at tt, ss_cold and ff_hot. The sense
trips at 15 % of the final current, not nearer 60 %: the kick holds the current until then,
so the trip point no longer sets the landing, and six units (54 %) tripped 10 to 20 us later at
1.62 V, where the held level is lowest.

## Loop margin at ss_cold
At ss_cold k_ring rises to 4.1 /V at the loop's vctrl (0.68 V; 2.9 /V at tt), lifting the
crossover to f/45, where the vc hold pole and the sampling delay take about 24 deg and the
OTA's Miller right-half-plane zero (gm2/Cc, about 22 kHz) and its load-mirror pole take
another 11 deg: 54.0 deg with the exact divider (the 24.0 deg first read came with the old
divider; that circuit was not run again to tell how much of the difference was its miscounting). The ota bench read its AC figures at out = 0.9 V, which moves them
by only 0.4 dB from the loop's own vctrl. Fix: a res_high_po nulling resistor of 2.5/gm2
(4.07 Mohm at tt) in series with the Miller capacitor; gm2 follows the reference current,
which the reference's own res_high_po sets, so rz gm2 stays at 2.49 to 2.52 at the corners and
the zero sits at -13 to -20 kHz. The loop reads 74.6, 73.8 and 82.6 deg at tt, ss_cold and
ff_hot (code 8).

## OTA bench without an operating point at ss_cold
With the new bias block the ota bench's operating point failed at ss_cold (every gmin and
source stepping failed, and ngspice's pseudo-transient fallback left qout at 0.43 to 0.66 V,
since the 1 Tohm and 1 F feedback does not settle in it), and its follower transient then
crawled past signoff's 30-minute limit. A reading at the loop's own vctrl, from the whole
circuit locked inside the bench, had also made the bench cost up to 19 CPU-minutes a corner.
Cause: the load vcos' rings ran (run high), and a running ring has no operating point; the
bias, the quasi-open-loop OTA and one parked load converge alone. Fix: the load vcos are
parked, so their tuning gates are the load; the AC figures are read at out = 0.9 V and again at
0.65 V, which bracket the loop's own vctrl (0.68 to 0.87 V); 4 to 12 CPU-seconds a corner.

## Ring missed a cycle at 1.62 V and 0 C
The crossings' short runs at ff and sf, 1.62 V and 0 C, settled in 64 and 61 cycles against 50:
inside the lock the ring's output missed one cycle (one ring period of 8.85 us among 4.0 us ones
at ff_162_0), and the loop took 30 cycles to recover. The same runs at reltol 1.1e-4 show no
missed cycle (35 and 29 cycles), and Gear at 3.3e-4 shows it, so the figure hinges on the
solver's step, as the old divider did. First suspect: the vco's restorer snaps through its
own bypass devices (gated by ring), a regenerative edge that one accepted step can land
wrongly. Removing the bypass removed the missed cycles at those two crossings (34 and 29
cycles) but gave one at tt during the start-up. Those two runs were not probed for run; with
the run latch mended (see Run latch flipped inside one solver step) they settle in 37 and 29
cycles with no divide error.

## Phase gap read 0.09 ns in the whole circuit
osc read a shortest gap of 0.09 ns at tt and an overlap of 0.10 ns at ss_cold, while nov alone
gives 27 to 59 ns. In 7 of 99 locked cycles at tt one accepted step of 12 to 30 ns held a
phase's fall, the starved delay's whole ramp and the other phase's rise, and interpolating both
crossings inside that one step put them together. Cause: the measurement trusted interpolation
across steps longer than the gap. Fix: osc reads the gap as a lower bound from the samples that
bracket each crossing (a rise at the sample before it, a fall at the sample after it), so an
unresolved edge reads negative instead of a false figure; at CI's options the row stays open.

## mc had no figure at the slow crossings
At the ss crossings (82 kHz) and ff with res and cap high (73 kHz) the 0.7 ms mc run ended before
bench-clock cycle 60, so its frequency read nothing. Fix: 0.9 ms, which holds 60 cycles down to
70 kHz.

## Drawn string added its own contact heads
The layout draws each string segment as two columns joined at the far heads, so each segment
carries four res_high_po heads where the schematic's one device had two. The kit's model adds
each head's resistance (480 ohm at w = 0.35, from a two-resistor check: one l = 92.15 piece
against two l = 45.358 halves, 92.65 against 92.18 kohm), so the drawn string would have run
about 1.5 % high and the untrimmed frequency with it. Fix: the schematic gives each segment as
its two halves, each l/2 - 0.483 um, so schematic and extraction carry the same heads and the
same resistance. The preset's and the nulling resistor's columns also add heads (2 to 2.2 %);
neither sets the frequency, and the schematic keeps them as one device each.

## Extracted frequency 5.4 % low: met4 over the MIM plates
The first extracted core ran osc at 94.2 kHz at tt against 99.6 on the schematic. Magic put
220 fF from the sampled capacitor's top plate to vss (and 430 fF on each hold capacitor): it
counts met4 over the plate as met4-to-met3 overlap at 84 aF/um2 (Magic's own 10 x 10 um MIM
gives 9.5 fF between its plates beside the device), and the first layout covered each plate
with met4 for its via3 array. Fix: the top plate is contacted through one row of via3 under a
met4 strip along its edge toward the channel; cs then carries 52 fF in all, 19 fF of it to vss.

## Missing resistor-head contact invisible to LVS
A planted fault that leaves out the licon of one string head passed DRC and LVS. Magic's sky130
extraction makes a res_high_po terminal from rpm and poly outside the body marker whether or not
a contact is drawn there, so an uncontacted head still connects. Fix: layout/res_heads.drc
(`make check-heads`, in `make test`) fails on any head without a licon; the planted fault is kept
and is caught by that check, and a second planted fault (the join between two halves left out)
is caught by LVS.

## Line windows not settled at ss_cold
On the extracted core (run F) line_shift read 0.62 % at ss_cold and 0 C, and the return to 1.8 V
differed from the first 1.8 V figure by 0.36 %. The 10-cycle means showed every window still
moving: a 0.36 V supply step kicks the frequency by up to 17 % there and the loop removes it
with a time constant of about 60 us, so 0.43 ms a level left 0.1 to 0.4 %; the schematic's
0.42 % (run C) had the same unsettled windows. Fix: 0.55 ms a level and the first window 0.8 ms
after en (2.45 ms in all); ss_cold then read 0.05 % at both temperatures.

## Run latch flipped inside one solver step
With the line bench's longer windows, line_shift read 0.85 % at tt and 0 C (limit 0.5 %): inside
the 1.62 V window the ring stopped for about 15 us. The vco's probes showed vnt falling from
0.51 V to 0 and vpt rising in one step, and the restorer's NMOS starver node going to -0.37 V;
the first reading was that the restorer's large starver had pulled the bias nodes through its
gate charge, and its gates were taken through 1 Mohm of res_high_po. That moved the solver's
steps and the stall with them, to ss with res and cap low at 1.62 V and 0 C (two missed cycles).
Probing every node there showed the real cause: nov's run fell from 1.62 to 0.7 V in one
accepted 13 ns step with en high and neither latch input moving, and run low powers the vco
down (its power-down device empties vnt), clears bias_ok and presets the OTA; the reference
then restarted and the lock returned after some 11 us. The same probe on the line bench of the
earlier design (tt, 0 C) showed run falling at the stall too. Cause: run was held by a
cross-coupled NAND pair whenever the en latch was closed, and a regenerative pair whose time
constant (about 0.1 ns) is far below the solver's step has two solutions of the step's
equations; nothing in the circuit kicked it. Fix: en high sets run through xl3 directly (run is
low only in the stopped state, where there is no clock edge to cut), so while en is high run is
a plain gate output, not a stored state; en low still clears run only while clk and ring are
both low. With the new latch and the resistors still in, ss_rclow_162_0 settled in 33 cycles
with no divide error and osc at tt read 99.47 kHz, its shortest clock pulse on disable 4.79 us,
the clock stopped low. The resistors were then removed again; without them ff_162_0 and
sf_162_0 settled in 37 and 29 cycles and line at tt read 0.10 and 0.11 % at 0 and 70 C.
docs/corners.md and the CI run hold the final design's figures.

## OTA bench's operating point false at ss, 1.62 V, 0 C
`make corners` read the OTA's unity-gain frequency at ss_162_0 as 1176 Hz, against 2.6 to 3.2 kHz
at every other crossing. The operating point had bias_ok low: the reference's hold-off (okd,
okc) is timed, so a DC solution may put it either side, and with bias_ok low the OTA sits
preset. The nodeset that was meant to help (vbp at 0.74 V, the outputs at 0.9 V) was stale and
pushed the solver there. Fix: the bench sets the reference's settled state as its only nodeset
and stops with an error if bias_ok is low after an operating point. The follower's transient
solves its own operating point, which at sf_162_0 still starts with bias_ok low; the hold-off
then runs as at power-up and releases within 50 us, so the bench checks bias_ok at 90 us, before
the first step. ss_162_0 then read 2621 Hz and 94.3 deg.

## Whole-circuit benches started from a DC state no power-up reaches
The short bench at ss, 1.98 V, 0 C read 298 kHz and took 206 cycles to settle. Its t = 0
operating point, solved at full supply, had the non-overlap latch's run and clk high, bias_ok
high and the OTA railed, vctrl at 1.98 V; the loop needed 0.7 ms to slew back. No power-up
passes through that state, and the operating point the solver finds depends on its settings
(signoff's spice settings found it, plain ngspice did not). Fix: short, loop, line and tempco
ramp the supply from 0 in 5 us, with en still rising at 10 us, so every run starts from the one
state all nodes at 0 V. ss_198_0 then read 82.56 kHz, settled in 15 cycles, with no divide error.
The ramp broke the line bench's measurement, which set its clock threshold at half the lowest
supply sample, now 0 V, and read tens of MHz; the threshold is now half the lowest supply level
of the bench (0.81 V), and the measurement's test data starts with the ramp, so the old threshold
fails it.

## clk_out's first edge at cycle 51
The first tick_ctrl raised ready on the 48th clk edge after its release. Its bench around the
model counted from en and found ready at cycle 50 and clk_out's first edge at cycle 51 at code 8
(52 at code 15), against "by cycle 50": bias_ok comes about 9 us after clk's first edge, so one
or two clk edges pass before the synchroniser starts, and the release takes two more. Fix: ready
on the 46th edge after the release, so ready rises at cycle 48 (49 at code 15) and clk_out's
first edge comes at cycle 49 (50). The same bench found the model raising bias_ok early after a
start that was stopped again within 32.5 us (an earlier start's timer); each start now has its
own number.

## tick_ctrl's kit cells clocked wrongly in the whole circuit
With tick_ctrl as sky130_fd_sc_hd cells (transistors, blocks/tick_ctrl.sp) in the top level, the
model bench's whole circuit at tt raised ready at cycle 5 and pulsed it three times in 0.8 ms,
and osc at tt read ready at cycle 1 and 13 runt pulses on clk_out. A probe of the reset
synchroniser showed its second flop taking its input on a falling clk edge (55.9 us) and losing
it on the next rising one, and the counter's first bit changing 4 ns before a rising edge. clk
itself was clean: it crossed its whole swing inside one 22 ns solver step, and the cells'
internal nodes, a few femtofarads each and with no parasitic capacitance in the kit's netlists,
do not bound the step (the divider's failure above, again). A single dfrtp_1 with ideal signals
also took its input on clk's falling edge at CI's options in one deck, though a pair clocked by a
1 ns pulse source shifted right in another. Every cell was right once the solver resolved the
edges: Gear with a 5 ns limit on the step, trtol = 1, or reltol = 1e-4 each gave the release on
the second rising edge after bias_ok and a clean count; Gear at CI's 100 ns limit, bypass = 0,
reltol = 2e-4, abstol = 1e-12, a 0.1 fF cshunt or a 10 ns limit alone did not. trtol = 1 cost
3.7 times CI's settings over the first 150 us, and osc with the cells as transistors 27.7
CPU-minutes at CI's options against 15.0. Running the same netlist as logic inside ngspice
(d_cosim with Icarus and the kit's Verilog models) gave ready at cycle 48 and clk_out's first
edge at 49 at all three corners, but cost 3.6 times the analog top: steps of about 90 ps at
every clk and ring edge. Fix: the logic feeds nothing back into the analog blocks, so the benches
that carry it (osc, model) simulate the analog top with tick_ctrl's input pins as capacitors
(benches/tick_ctrl_pins.sp) and replay the run's clk, run and bias_ok into the kit-cell netlist
in Icarus (benches/logicreplay.py): osc at tt read ready at cycle 48 and clk_out's first edge at
49 from both starts, no runt, for 11.3 CPU-minutes.

## ready at cycle 50 at ff_hot
The model bench's Icarus run at ff_hot, with the start-up times of the transistor circuit there
(clk's first edge 18.8 us and bias_ok 33.5 us after en) and code 11 (140 kHz), put ready at cycle
50 and clk_out's first edge at cycle 51: bias_ok came after clk's third edge, and tick_ctrl,
which counted 46 edges from its release by run and bias_ok, started counting that much later.
Counted from the release, ready can only land on cycle 48 where bias_ok comes between clk's first
and second edges. Fix: the counter counts from run's rise (its own two-flop synchroniser) and
stops at its last value; bias_ok has a synchroniser of its own, and ready rises on cycle 48 once
that has seen bias_ok (on the third edge after bias_ok if that is later). A dip of bias_ok alone
now drops ready at once and raises it again on the third edge after bias_ok returns, where the
first design restarted the count.
Superseded: tick_ctrl counts from the rise of run and bias_ok again (ready on any cycle after a
power-up with en high, below); in this design bias_ok comes before clk's first edge at tt,
ss_cold and ff_hot, so ready lands on cycle 48 from en there.

## The model raised no ready in the model bench's Icarus run
The model bench's first Icarus run (model with tick_ctrl's new RTL) never raised ready, while the
logic bench passed. The model set run low in an initial block at time 0, racing tick_ctrl's
always blocks: the synchroniser missed the fall from x, so rst_n went from x to 1 without a reset
and the counter stayed x (x + 1 is x). The logic bench escaped it because its run reached
tick_ctrl through a continuous assignment. Fix: the model's outputs leave x 1 ps after time 0,
so logic waiting on their edges sees them fall.

## ready counted one cycle early on the replayed logic
The first replay of the kit-cell netlist on the model bench's whole circuit read ready on cycle
47 while clk_out's first edge read 49. ready rose at the instant of cycle 48's clk edge in
Icarus (zero-delay cells), whose 1 ps resolution rounded that instant just below the clk edge
taken from the transistor data, so "the last clk edge at or before ready" was cycle 47. Fix:
replay_tb prints clk's edges as the logic saw them, and ready and clk_out are counted on those.

## Merged start-up copies moved the bias start-up at sf and fs
To cut the simulation cost, the bias block's repeated start-up devices (the kick's fourteen
diodes, the hold's seventeen sinks and eighteen diodes, the booster's four copies) were merged
into single devices of N fingers (nf = N, w = N units). At tt each merged device carried the
copies' current to 0.1 %, but at ss, ff, sf and fs its threshold moved 2 to 7 mV less than the
copies': the kit scales each device's corner threshold shift by a narrow-width factor of the
instance's total width, not of its finger's. The kick and hold levels then missed the
reference's, and the reference settled in 60 to 67 us at the sf and fs crossings (12.6 to 31.5 us
before; the row's limit is 50 us). Fix: the copies stay unit devices; the kick keeps seven of its
fourteen diodes with a resistor twice as long (the same current density, so the same level), and
the hold nine sinks against ten diodes. The booster's four copies stay: two of them left the
reference settling in 82 to 108 us.

## First compensation current cancelled the FET corners at 27 C only
The first itc that cancelled the string's poly-CD share was one pmos mirror: four short
diodes (w = 0.55, l = 2, 6 nA each) into six narrow long outputs (w = 0.42, l = 20), whose
threshold moves less at ss and ff than the short input's in the kit's corners. Core and bias on
the bench clock read 101.30 (tt), 101.16 (ss), 100.94 (ff), 101.13 (sf) and 101.48 kHz (fs) at
27 C, within 0.36 %, but the narrow device's corner shift changes with temperature: at ss the
frequency rose 3.2 % from 0 to 70 C and at ff fell 2.3 % (limit 3 %, aim 1 %). Narrow outputs
at a higher input density (two or one w = 0.5 diodes a unit) no longer cancelled (ss +1.0 %,
ff -0.9 % at 27 C). Fix: a scan of the kit's device pairs over the five FET corners at 0, 27 and
70 C (mirror ratios, each device at its current density), and an itc of two parts: an lvt nmos
part that carries most of the temperature slope and moves with the FET corner the same way at
every temperature, and an hvt pmos part with little slope that rises at ss and falls at ff.

## Serpentine merged with its heads rejected as no extraction
The extracted core holds the OTA's nulling resistor and the preset's degeneration as 64 and 20
w = 0.35 columns, each a kit resistor with its own head, about a fifth of the core's elements.
Merging each chain into one device whose length also carried the inner columns' heads (0.967 um
of body a column) made signoff refuse the netlist as no extraction of the cell (4151 um drawn
against the schematic's 4090 um). Fix: the merged device takes the schematic's length, the sum of
the columns', and lacks the inner heads: those two resistors read 1.5 % low in the extracted
netlist, which moves neither the frequency nor the OTA's margin measurably.

## A string column count that left a chain's end at the far head
layout/core.py joins a chain's columns alternately at the far and near heads, so a chain's last
column ends at the near head only if the chain has an even number of columns. The first w = 1
string had devices of three and five columns: their end contacts landed on a joined head, and
LVS found the taps shorted to the next segments. Fix: blocks/rstring.py splits every device into
an even number of columns.

## Core-level line bench stalled in the supply's ramp
The first line bench on the core (core and bias locked to the bench clock) ramped the supply from
0 V in 5 us, as the whole-circuit bench does, with run rising at 10 us: ngspice stopped at about
1.9 us with a time step too small at bias's boost and bias_ok nodes, at every corner. Fix: the
core-level benches start from the full supply, as mc does; run still rises at 10 us, so the
reference and the preset start from the power-down state.

## Looser charge tolerance moved the frequency
chgtol = 1e-15 in place of 1e-16 cut the whole circuit's time points by 31 % at tt; on the first
design the frequency moved by 0.002 %, but on the design with the w = 1 string and the two-part
itc it read 100.181 against 100.313 kHz (0.13 %), and 100.300 kHz at reltol 1.1e-4 with the same
chgtol: more than the 0.05 % allowed against a 3x tighter run. trtol of 14 and 25 broke the
divider. Fix: none; the options stay.

## Bias start-up past 50 us under mismatch
The bias bench runs in CI without mismatch (28.4, 35.7 and 24.5 us at tt, ss_cold and ff_hot,
run S1). With nine mismatch samples at tt (run S7) the reference settled in 22.9 to 53.6 us, two
samples above bias_startup's 50 us. Likely cause, not yet checked: the kick lifts the reference
to a level that its diodes' current against the hold's sets, the mirrors' offsets move that
handover point, and the reference settles the rest at its own 25 nA. Fix: none yet; listed in
signoff/pending (bias_startup_mismatch).

## mc had no figure at the slowest crossing again
With the bench clock's gap from nov's delay, mc at ss with res and cap high, 1.62 V, 0 C (78 kHz)
reached bench-clock cycle 50 only at 0.78 ms: the start there took some 0.14 ms more than the
frequency alone gives, so cycle 60 fell past the 0.9 ms run and the figure read nothing (run X).
Fix: 1.0 ms.

## The model's start-up run ended before clk's first edge at ss_cold
In this design (bias with the two-part itc and fewer start-up copies, one preset replica), clk's
first edge comes 43 us after en at tt and 52 us at ss_cold (24 and 30 us before, run M); which
change moved it was not checked. The model bench's start-up run lasted 60 us from the supply's
start, 50 us from en, so at ss_cold it held bias_ok's rise but not clk's first edge, and the
bench stopped (run Z1, the CI run of 550ebac). Fix: 100 us. The same later start left the
bench's whole-circuit run at code 11 one edge short of cycle 71 at ss_cold by its end at 0.9 ms
(70 edges, the last at 0.893 ms; run Z2, the CI run of 87bff26). Fix: 1.0 ms.

## The model with this design's defaults failed the en-glitch case
Setting model/turtle_tick_model.sv's defaults to this design's tt fit (t_first 46.0 us, t_ok
40.1 us: bias_ok now comes before clk's first edge, where it came after it) made the logic bench
around the model report one failure: after a 100 ns glitch on en, bias_ok rose. Cause: the model
looked at en only at its first-edge time, so after the glitch run stayed high until then, and
with t_ok before t_first the reference's timer raised bias_ok. nov drops run as soon as en falls
while clk and ring are both low, which they are before the first edge. Fix: the model ends a
start at once when en falls before the first edge; the defaults are this design's tt fit.

## ready on any cycle after a power-up with en high
With en tied high through the supply ramp, run is high from the start and never falls, and run
was the only reset of tick_ctrl's synchroniser and counter. The power-up bench
(tests/logic/tb_powerup.sv) found 8 failures and one unknown output: from a counter that came up
at 40 ready rose on cycle 5, from 47 on cycle 62, from unknown flops never, and the clock gate's
latch, which has no reset, passed nov's partial power-up pulse (clk high from power-up until the
ring's first edge) when it came up set, or made clk_out unknown through it (benches/logic.sh on
b19d9a3, the bench's first commit). The project's benches
had passed because the replay started with run low at time 0, a reset silicon never sees. Fix:
every flop is cleared while run or bias_ok is low (bias_ok is low at every power-up), the count
starts from their rise, and the gate's clock is held low meanwhile by an and2 with run and
bias_ok, so its latch follows the cleared ready. The replay now starts with every flop unknown
once the supply reaches half its value. A drop of bias_ok while clk is high now ends clk_out's
pulse at once: such a drop looks exactly like a power-up with clk high, where the pulse must not
pass.

## A clock gate of a latch and an and2 left untimed
The first mend gated clk_out with the kit's latch with reset (dlrtn_1, open while clk is low)
and an and2 after it. The stock flow met timing, but OpenSTA inferred no gating check on the and2:
the path from the latch to it was unconstrained, so nothing timed the latch's output against clk
at the and2. Fix: the kit's integrated gate (dlclkp_1), whose check comes from its Liberty cell,
with the and2 on its clock instead; its enable's hold check is among the paths the flow's hold
slack covers (0.106 ns at worst, run L3).

## clk_out one cycle early on the zero-delay replay
With the and2 on the gate's clock, the replay of the kit-cell netlist put clk_out's first edge on
cycle 48, with ready. In the kit's models at zero delay, ready's flop and the and2 switch in the
same instant, and the gate's latch, whose clock passes one more cell than ready, took
ready on the edge that raised it. The RTL benches were unaffected, since the RTL's ready changes
after every cell has settled. Fix: the replay runs the cells with the kit's unit delay (1 ns from
clock to output); STA times the real hold.

## Replay stopped on power-up events between picoseconds
The replay's first runs on the mended logic stopped with "event at 2508.102 before 2508.103"
(the model bench at ss_cold, run L2) and the same at 100013.446 ns (osc at ss_cold and ff_hot,
run L1). The events file gave times to 0.1 ps; the three inputs' power-up levels share one
instant, and where that instant lay between two picoseconds the simulator rounded the first
delay up, past the next event of the same instant. Fix: event times in whole picoseconds (the
test test_power_up_between_picoseconds fails with the old format); the failed runs were run
again.
