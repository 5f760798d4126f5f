turtle-tick line: frequency at 1.8, 1.62, 1.98 and again 1.8 V inside one lock, trim code 8
* core and bias as transistors locked to the bench clock, whose phases have nov's gap and edges
* (see the mc bench); the ring's own supply kick, which the whole circuit's loop removes in some
* 0.4 ms, does not arise, so each level settles within a few loop time constants. run at
* 10 us; the supply steps in 10 us ramps at 0.6, 0.9 and 1.2 ms; frequency over the last 10
* cycles before each step and before the end (benches/measure.py), counted on
* phi1's rising edges. benches/linetop.sp runs the same steps on the whole circuit.

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

.include core_lock.sp
vsup vdd 0 pwl(0 1.8 0.6m 1.8 0.61m 1.62 0.9m 1.62 0.91m 1.98 1.2m 1.98 1.21m 1.8)

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

.save v(vdd) v(phi1)

.control
set num_threads=1
tran 100n 1.5m 0 200n
let vdd = v(vdd)
let clk = v(phi1)
set wr_singlescale
set wr_vecnames
wrdata line.dat vdd clk
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
