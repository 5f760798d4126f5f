turtle-tick short: the whole circuit from en for 0.7 ms at trim code 8, for the crossings
* start-up cycles from en, frequency and current over the last 10 clk cycles, divide errors
* (benches/measure.py)

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

* the supply ramps from 0 in 5 us with en low, so the run starts from the unpowered circuit: a DC
* solution at full supply can hold run high, bias_ok high and vctrl at the rail, a state that no
* power-up reaches (seen at ss, 1.98 V, 0 C: 0.7 ms to slew back)
vsup vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xpins 0 clk run bias_ok tick_ctrl_pins
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(en) v(clk) v(xdut.ring) i(vsup)

.control
set num_threads=1
tran 50n 0.7m 0 100n
let vdd = v(vdd)
let en = v(en)
let clk = v(clk)
let ring = v(xdut.ring)
let idd = i(vsup)
set wr_singlescale
set wr_vecnames
wrdata short.dat vdd en clk ring idd
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
