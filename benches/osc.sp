turtle-tick osc: frequency, current and start-up of the whole circuit at trim code 8
* a 0.2 ms supply ramp with en high; locked over 1 to 2 ms after the ramp (cycles 100 to 200
* at 100 kHz: freq_khz, idd_ua, phi1 duty, phase gap); a disable while clk is high, en low
* for 50 us, a re-enable, then a disable while clk is low. settle_cycles is the worse of the
* ramp and the re-enable, counted on clk; divide_errors counts clk periods that do not hold
* exactly two ring periods (benches/measure.py)

.include ../blocks/turtle_tick.sp

vsup vdd 0 pwl(0 0 0.2m {vdd})
vtie tie 0 pwl(0 0 0.2m {vdd})
xdut vdd 0 en t0 t1 t2 t3 clk turtle_tick

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 tie 10k

* clk_out drives a kit flip-flop's clock pin, on its own supply
xff clk 0 0 0 tie tie q sky130_fd_sc_hd__dfxtp_1

* en: high with the supply; armed at 2.2 ms, falls once clk is high; back at 2.255 ms;
* armed at 2.955 ms, falls once clk is low; 10 kohm and 1 pF give a 10 ns edge
barm1 0 arm1 i = 1u * u(time - 2.2m) * u(v(clk) - 0.5 * v(tie)) * u(1 - v(arm1))
carm1 arm1 0 1p
rarm1 arm1 0 1t
barm2 0 arm2 i = 1u * u(time - 2.955m) * u(0.5 * v(tie) - v(clk)) * u(1 - v(arm2))
carm2 arm2 0 1p
rarm2 arm2 0 1t
bensrc ensrc 0 v = v(tie) * (1 - u(v(arm1) - 0.5) + u(time - 2.255m)) * (1 - u(v(arm2) - 0.5))
ren ensrc en 10k
cen en 0 1p

.save v(vdd) v(en) v(clk) v(xdut.ring) v(xdut.phi1) v(xdut.phi2) i(vsup)

.control
set num_threads=1
tran 50n 3m 0 100n
let vdd = v(vdd)
let en = v(en)
let clk = v(clk)
let ring = v(xdut.ring)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let idd = i(vsup)
set wr_singlescale
set wr_vecnames
wrdata osc.dat vdd en clk ring phi1 phi2 idd
* cpu time of the analyses, for the simulation table
rusage time
.endc
.end
