turtle-tick corefreq: the core alone locked to the bench oscillator, trim code 8
* The core's neighbours are test fixtures, not IP: a unit PMOS diode (w = 1, l = 20, as in bias)
* at an ideal 25 nA gives vbp, after 2 uA for the first 8 us, which charges the unit gates as
* bias's start-up kick does (25 nA alone takes some 250 us); an ideal 17 nA into itc stands for
* bias's compensation current at tt and 27 C (about 17 % of the resistor branch's 100 nA), with
* no temperature coefficient; a unit NMOS diode (w = 1, l = 20) at an ideal 25 nA gives vbn for
* the bench clock's gap; bias_ok rises 20 us after run, as bias's hold-off lets it go. The bench
* oscillator (bench_clock.sp) loads vctrl with the vco's tuning device. The frequency is read
* over bench-clock cycles 60 to 70 of one lock at the corner's supply and temperature;
* settle_pct compares it with cycles 50 to 60.

.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

vsup vdd 0 {vdd}
xcore vdd 0 run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl core
xclock vdd 0 run vbn vctrl ph phi1 phi1b phi2 phi2b bench_clock

* fixtures for bias
xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref vbp 0 pwl(0 2u 8u 2u 8.01u 25n)
iitc vdd itc pwl(0 0 10u 0 10.01u 17n)
vok oksrc 0 pwl(0 0 30u 0 30.01u {vdd})
rok oksrc bias_ok 10k
cwvbp vbp 0 50f
xrefn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
irefn vdd vbn 25n
cwvbn vbn 0 30f

vrun runsrc 0 pwl(0 0 10u 0 10.01u {vdd})
rrun runsrc run 10k
cwrun run 0 30f

rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

.save v(ph)

.control
set num_threads=1
tran 100n 1m 0 200n
meas tran ta when v(ph)=50
meas tran tb when v(ph)=60
meas tran tc when v(ph)=70
let freq_khz = 10/(tc - tb)/1e3
let settle_pct = ((tb - ta)/(tc - tb) - 1)*100
print freq_khz settle_pct
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
