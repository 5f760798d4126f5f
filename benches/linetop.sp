turtle-tick linetop: the whole circuit at 1.8, 1.62, 1.98 and again 1.8 V inside one lock, trim code 8 (outside CI)
* en at 10 us with the supply at 1.8 V; the supply steps in 10 us ramps at 0.8, 1.35 and
* 1.9 ms. A step kicks the frequency by up to 17 % (at ss_cold, 0 C), which the loop removes
* with a time constant of about 60 us there, so each 10-cycle window starts at least seven
* time constants after its step (0.55 ms a level), and the first 0.8 ms after en, past the
* start-up's slower tail; frequency over the last 10 clk cycles before each step and before
* the end (benches/measure.py)

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

* the supply ramps from 0 in 5 us with en low, so the run starts from the unpowered circuit: a DC
* solution at full supply can hold run high, bias_ok high and vctrl at the rail, a state that no
* power-up reaches (seen at ss, 1.98 V, 0 C: 0.7 ms to slew back)
vsup vdd 0 pwl(0 0 5u 1.8 0.8m 1.8 0.81m 1.62 1.35m 1.62 1.36m 1.98 1.9m 1.98 1.91m 1.8)
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xpins 0 clk run bias_ok tick_ctrl_pins
ven ensrc 0 pwl(0 0 10u 0 10.01u 1.8)
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(clk)

.control
set num_threads=1
tran 50n 2.45m 0 100n
let vdd = v(vdd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata linetop.dat vdd clk
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
