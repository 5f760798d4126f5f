turtle-tick model compare: the whole circuit at trim code 11, a code the fit skips
* benches/model.py puts the corner's header, the cells and tstop (.csparam, 1.0 ms: past cycle 71
* from en at ss_cold) in front of this deck. The analog top
* (bias, core, vco, nov as transistors) with tick_ctrl's input pins as capacitors, as in the osc
* bench, from the supply's 5 us ramp with en low; en rises at 10 us through 10 kohm and 1 pF;
* code 11 through pin resistance. benches/model.py measures from top.dat, on nov's clock: the
* frequency over clk cycles 50 to 70 from en (cycle 0 is clk's first rising edge) and clk's first
* rising edge from en; and, from tick_ctrl's kit cells in Icarus on this run's clk, run and
* bias_ok (benches/logicreplay.py), ready's rise and clk_out's first rising edge.

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

vsup vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
xpins 0 clk run bias_ok tick_ctrl_pins
rt0 t0 vdd 10k
rt1 t1 vdd 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(en) v(clk) v(run) v(bias_ok)

.control
set num_threads=1
tran 50n $&tstop 0 100n
let vdd = v(vdd)
let en = v(en)
let clk = v(clk)
let run = v(run)
let bias_ok = v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata top.dat vdd en clk run bias_ok
rusage all
.endc
.end
