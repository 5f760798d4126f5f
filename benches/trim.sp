turtle-tick trim: frequency at each trim code 0 to 15, codes stepped inside one lock
* the core locks with bias as transistors; a bench oscillator stands in for vco and nov,
* since the locked frequency is set by the core alone (see the mc bench).
* code 0 for 0.85 ms from run at 10 us (the start-up at ss_cold included), then one code
* each 0.3 ms; frequency over the last 5 whole cycles of each code, counted on the bench
* clock's phase (f_codeN_khz); best_err_pct from 100 kHz, min_step_pct between adjacent codes,
* spare_pct the smaller margin of codes 0 and 15 beyond 100 kHz

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

.include core_lock.sp
vsup vdd 0 {vdd}

* code bits through pin resistance
vb0 b0 0 pulse(0 {vdd} 0.85m 10n 10n 0.3m 0.6m)
vb1 b1 0 pulse(0 {vdd} 1.15m 10n 10n 0.6m 1.2m)
vb2 b2 0 pulse(0 {vdd} 1.75m 10n 10n 1.2m 2.4m)
vb3 b3 0 pulse(0 {vdd} 2.95m 10n 10n 2.4m 4.8m)
rt0 b0 t0 10k
rt1 b1 t1 10k
rt2 b2 t2 10k
rt3 b3 t3 10k

.save v(ph)

.control
set num_threads=1
tran 100n 5.65m 0 200n
let f = vector(16)
let code = 0
while code < 16
  let tend = 0.85e-3 + 0.3e-3 * code
  meas tran phase find v(ph) at=$&tend
  let first = floor(phase) - 5
  let last = floor(phase)
  meas tran ta when v(ph)=$&first
  meas tran tb when v(ph)=$&last
  let f[code] = 5 / (tb - ta) / 1e3
  let code = code + 1
end
let err = abs(f / 100 - 1) * 100
let best_err_pct = vecmin(err)
let step = (f[1,15] - f[0,14]) / f[0,14] * 100
let min_step_pct = vecmin(step)
* room left at the trim's ends: code 0 at least this far below 100 kHz, code 15 above it
let spare_low = 100 - f[0]
let spare_high = f[15] - 100
let spare_pct = spare_low
if spare_high < spare_low
  let spare_pct = spare_high
end
let f_code0_khz = f[0]
let f_code1_khz = f[1]
let f_code2_khz = f[2]
let f_code3_khz = f[3]
let f_code4_khz = f[4]
let f_code5_khz = f[5]
let f_code6_khz = f[6]
let f_code7_khz = f[7]
let f_code8_khz = f[8]
let f_code9_khz = f[9]
let f_code10_khz = f[10]
let f_code11_khz = f[11]
let f_code12_khz = f[12]
let f_code13_khz = f[13]
let f_code14_khz = f[14]
let f_code15_khz = f[15]
print f_code0_khz f_code1_khz f_code2_khz f_code3_khz f_code4_khz f_code5_khz f_code6_khz f_code7_khz f_code8_khz f_code9_khz f_code10_khz f_code11_khz f_code12_khz f_code13_khz f_code14_khz f_code15_khz
print best_err_pct min_step_pct spare_pct
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
