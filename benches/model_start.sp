turtle-tick model fit: the analog top's start-up from en at code 8, for the model's latencies
* benches/model.py puts the corner's header and the cells in front of this deck. The analog top
* (bias, core, vco, nov as transistors, no logic) from the supply's 5 us ramp with en low; en
* rises at 10 us through 10 kohm and 1 pF. benches/model.py takes clk's first rising edge and
* bias_ok's rise from start.dat, both from en: the model's T_FIRST_US and T_OK_US. 100 us holds
* clk's first edge at every corner (52 us after en at ss_cold, 1.62 V, 0 C).

.include ../blocks/turtle_tick.sp
.include tick_ctrl_pins.sp

vsup vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 en t0 t1 t2 t3 clk run bias_ok turtle_tick_analog
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
* tick_ctrl's input pins, as in the osc bench
xpins 0 clk run bias_ok tick_ctrl_pins
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(en) v(clk) v(bias_ok)

.control
set num_threads=1
tran 50n 100u 0 100n
let vdd = v(vdd)
let en = v(en)
let clk = v(clk)
let bias_ok = v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata start.dat vdd en clk bias_ok
rusage all
.endc
.end
