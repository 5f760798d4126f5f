turtle-tick line: frequency at 1.8, 1.62, 1.98 and again 1.8 V inside one lock, trim code 8
* en at 10 us with the supply at 1.8 V; the supply steps in 10 us ramps at 0.6, 1.03 and
* 1.46 ms, so that each window ends at least five loop time constants after its step;
* frequency over the last 10 clk cycles before each step and before the end
* (benches/measure.py)

.include ../blocks/turtle_tick.sp

vsup vdd 0 pwl(0 1.8 0.6m 1.8 0.61m 1.62 1.03m 1.62 1.04m 1.98 1.46m 1.98 1.47m 1.8)
xdut vdd 0 en t0 t1 t2 t3 clk turtle_tick
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
ven ensrc 0 pwl(0 0 10u 0 10.01u 1.8)
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(clk)

.control
set num_threads=1
tran 50n 1.9m 0 100n
let vdd = v(vdd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata line.dat vdd clk
* cpu time of the analyses, for the simulation table
rusage time
.endc
.end
