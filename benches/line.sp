turtle-tick line: frequency at 1.8, 1.62 and 1.98 V inside one lock, trim code 8
* en at 10 us with the supply at 1.8 V; the supply steps in 10 us ramps at 0.5 and 0.95 ms;
* frequency over the 10 clk cycles before each step and before the end

.include ../blocks/turtle_tick.sp

vsup vdd 0 pwl(0 1.8 0.5m 1.8 0.51m 1.62 0.95m 1.62 0.96m 1.98)
xdut vdd 0 en t0 t1 t2 t3 clk turtle_tick
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
ven ensrc 0 pwl(0 0 10u 0 10.01u 1.8)
ren ensrc en 10k
cen en 0 1p

.save v(clk)

.control
set num_threads=1
tran 50n 1.4m 0 100n
meas tran ta when v(clk)=0.8 td=0.39m rise=1
meas tran tb when v(clk)=0.8 td=0.39m rise=11
let f_180_khz = 10 / (tb - ta) / 1e3
meas tran ta when v(clk)=0.8 td=0.84m rise=1
meas tran tb when v(clk)=0.8 td=0.84m rise=11
let f_162_khz = 10 / (tb - ta) / 1e3
meas tran ta when v(clk)=0.8 td=1.29m rise=1
meas tran tb when v(clk)=0.8 td=1.29m rise=11
let f_198_khz = 10 / (tb - ta) / 1e3
let fmax = max(f_180_khz, max(f_162_khz, f_198_khz))
let fmin = min(f_180_khz, min(f_162_khz, f_198_khz))
let shift_pct = 100 * (fmax - fmin) / f_180_khz
print f_162_khz f_180_khz f_198_khz shift_pct
.endc
.end
