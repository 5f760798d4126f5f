turtle-tick tempco: frequency at 0, 35 and 70 C at 1.8 V, trim code 8, one short lock each
* core and bias as transistors locked to the bench clock, whose phases have nov's gap and edges
* (see the mc bench); each lock starts from run at 10 us; frequency over the last 10 cycles
* before 0.7 ms (benches/measure.py), counted on phi1's rising edges.
* benches/tempcotop.sp runs the same locks on the whole circuit.

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

.include core_lock.sp
vsup vdd 0 1.8

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

.save v(vdd) v(phi1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=0
tran 100n 0.7m 0 200n
let clk = v(phi1)
wrdata tempco_0.dat clk
option temp=35
tran 100n 0.7m 0 200n
let clk = v(phi1)
wrdata tempco_35.dat clk
option temp=70
tran 100n 0.7m 0 200n
let clk = v(phi1)
wrdata tempco_70.dat clk
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
