turtle-tick mc: frequency error from 100 kHz before trim, one mismatch sample, trim code 8
* the core locks with bias as transistors; a bench oscillator stands in for vco and nov.
* The locked frequency is the one at which Cs draws the R branch's current, so it is set
* by the core alone (mirrors, OTA offset, switches); the bench oscillator only closes the loop.
* run rises at 10 us; frequency over bench-clock cycles 40 to 45 after run

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/ota.sp
.include bench_clock.sp

vsup vdd 0 {vdd}
xbias vdd 0 run vbp vbn itc bias_ok bias
xcore vdd 0 run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl core
xclock vdd 0 run vctrl ph phi1 phi1b phi2 phi2b bench_clock

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

vrun runsrc 0 pwl(0 0 10u 0 10.01u {vdd})
rrun runsrc run 10k
cwrun run 0 30f

.save v(ph)

.control
set num_threads=1
tran 100n 0.55m 0 200n
meas tran ta when v(ph)=40
meas tran tb when v(ph)=45
let freq_khz = 5 / (tb - ta) / 1e3
let ferr_pct = freq_khz - 100
print freq_khz ferr_pct
.endc
.end
