turtle-tick trim: frequency at each trim code 0 to 15, codes stepped inside one lock
* code 0 for 0.4 ms from en at 10 us, then one code each 0.25 ms; frequency over the last
* 5 clk cycles of each code; best_err_pct from 100 kHz, min_step_pct between adjacent codes

.include ../blocks/turtle_tick.sp

vsup vdd 0 {vdd}
xdut vdd 0 en t0 t1 t2 t3 clk turtle_tick
vb0 b0 0 pulse(0 {vdd} 0.4m 10n 10n 0.25m 0.5m)
vb1 b1 0 pulse(0 {vdd} 0.65m 10n 10n 0.5m 1m)
vb2 b2 0 pulse(0 {vdd} 1.15m 10n 10n 1m 2m)
vb3 b3 0 pulse(0 {vdd} 2.15m 10n 10n 2m 4m)
rt0 b0 t0 10k
rt1 b1 t1 10k
rt2 b2 t2 10k
rt3 b3 t3 10k
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(clk)

.control
set num_threads=1
tran 50n 4.15m 0 100n
let f = vector(16)
let code = 0
while code < 16
  let tdv = 0.15e-3 + 0.25e-3 * (code + 1) - 0.075e-3
  meas tran ta when v(clk)=0.8 td=$&tdv rise=1
  meas tran tb when v(clk)=0.8 td=$&tdv rise=6
  let f[code] = 5 / (tb - ta) / 1e3
  let code = code + 1
end
let err = abs(f / 100 - 1) * 100
let best_err_pct = min(err)
let step = (f[1,15] - f[0,14]) / f[0,14] * 100
let min_step_pct = min(step)
print f
print best_err_pct min_step_pct
.endc
.end
