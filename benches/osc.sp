turtle-tick osc: frequency, current and start-up of the whole circuit at trim code 8
* a 0.2 ms supply ramp with en high; locked until the first disable (freq_khz, idd_ua, phi1
* duty, phase gap over the up to 1 ms before it, from 0.4 ms after the ramp on); a disable while
* clk is high, en low for 50 us, a re-enable, then a disable while clk is low. At tt (1.8 V) the
* first disable comes after 200 cycles, the record the specification names; at the other
* corners after 0.9 ms, past the start-up's slower tail at ss_cold, and the second 0.7 ms after
* the re-enable, past ready and clk_out's first edge. settle_cycles is the worse of the
* ramp and the re-enable, counted on clk; divide_errors counts clk periods that do not hold
* exactly two ring periods (benches/measure.py). All of these are on nov's clock, clk. On the
* logic's outputs, from each enable: ready's cycle and clk_out's first edge counted on clk,
* ready_us, clk_out's runts, and clk_out low after each disable

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

.param long = {abs(vdd - 1.8) < 1m}
.param tarm1 = {long ? 2.2m : 0.9m}
.param tarm2 = {tarm1 + 0.755m}
.csparam tstop = {tarm1 + 0.8m}
vsup vdd 0 pwl(0 0 0.2m {vdd})
vtie tie 0 pwl(0 0 0.2m {vdd})
* the analog top, with tick_ctrl's input pins as capacitors (benches/tick_ctrl_pins.sp); the
* logic runs on this run's clk, run and bias_ok in Icarus, as its kit-cell netlist
* (benches/measure.py, benches/logicreplay.py), and gives ready and clk_out
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
xpins 0 clk run bias_ok tick_ctrl_pins

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 tie 10k

* en: high with the supply; armed at tarm1, falls once nov's clk is high; back 55 us later;
* armed at tarm2, falls once clk is low; 10 kohm and 1 pF give a 10 ns edge
barm1 0 arm1 i = 1u * u(time - tarm1) * u(v(clk) - 0.5 * v(tie)) * u(1 - v(arm1))
carm1 arm1 0 1p
rarm1 arm1 0 1t
barm2 0 arm2 i = 1u * u(time - tarm2) * u(0.5 * v(tie) - v(clk)) * u(1 - v(arm2))
carm2 arm2 0 1p
rarm2 arm2 0 1t
bensrc ensrc 0 v = v(tie) * (1 - u(v(arm1) - 0.5) + u(time - tarm1 - 55u)) * (1 - u(v(arm2) - 0.5))
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(en) v(clk) v(run) v(bias_ok) v(xdut.ring) v(xdut.phi1) v(xdut.phi2) i(vsup)

.control
set num_threads=1
tran 50n $&tstop 0 100n
* the record's length, for the simulation table
print tstop
let vdd = v(vdd)
let en = v(en)
let clk = v(clk)
let run = v(run)
let bias_ok = v(bias_ok)
let ring = v(xdut.ring)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let idd = i(vsup)
set wr_singlescale
set wr_vecnames
wrdata osc.dat vdd en clk run bias_ok ring phi1 phi2 idd
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
