turtle-tick tempcotop: the whole circuit at 0, 35 and 70 C at 1.8 V, trim code 8, one short lock each (outside CI)
* each lock starts from en at 10 us; frequency over the last 10 clk cycles before
* 0.8 ms, about ten loop time constants after the start (benches/measure.py)

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

* the supply ramps from 0 in 5 us with en low, so the run starts from the unpowered circuit: a DC
* solution at full supply can hold run high, bias_ok high and vctrl at the rail, a state that no
* power-up reaches (seen at ss, 1.98 V, 0 C: 0.7 ms to slew back)
vsup vdd 0 pwl(0 0 5u 1.8)
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xpins 0 clk run bias_ok tick_ctrl_pins
ven ensrc 0 pwl(0 0 10u 0 10.01u 1.8)
ren ensrc en 10k
cen en 0 1p

.save v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=0
tran 50n 0.8m 0 100n
let clk = v(clk)
wrdata tempco_0.dat clk
option temp=35
tran 50n 0.8m 0 100n
let clk = v(clk)
wrdata tempco_35.dat clk
option temp=70
tran 50n 0.8m 0 100n
let clk = v(clk)
wrdata tempco_70.dat clk
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
