turtle-tick mc: frequency error from 100 kHz before trim, one mismatch sample, trim code 8
* the core locks with bias as transistors; a bench oscillator stands in for vco and nov.
* The locked frequency is the one at which Cs draws the R branch's current, so it is set
* by the core alone (mirrors, OTA offset, switches); the bench oscillator only closes the loop.
* run rises at 10 us; frequency over bench-clock cycles 50 to 60 after run, about five loop
* time constants after the hand-over from the preset; settle_pct compares cycles 40 to 50;
* 1.0 ms holds 60 cycles at the slowest crossing (78 kHz at ss with res and cap high, 1.62 V,
* 0 C, where cycle 50 comes at 0.78 ms: the start there is slower than the frequency alone says)

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

.include core_lock.sp
vsup vdd 0 {vdd}

* trim code 8 through pin resistance
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

.save v(ph)

.control
set num_threads=1
tran 100n 1.0m 0 200n
meas tran ta when v(ph)=40
meas tran tb when v(ph)=50
meas tran tc when v(ph)=60
let freq_khz = 10 / (tc - tb) / 1e3
let ferr_pct = freq_khz - 100
let settle_pct = (10 / (tb - ta) / 1e3 - freq_khz) / freq_khz * 100
print freq_khz ferr_pct settle_pct
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
