turtle-tick tempco: frequency at 0, 35 and 70 C at 1.8 V, trim code 8, one short lock each
* each lock starts from en at 10 us; frequency over clk cycles 39 to 49 after en

.include ../blocks/turtle_tick.sp

vsup vdd 0 1.8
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
option temp=0
tran 50n 0.5m 0 100n
meas tran ta when v(clk)=0.9 td=0.39m rise=1
meas tran tb when v(clk)=0.9 td=0.39m rise=11
let f_0_khz = 10 / (tb - ta) / 1e3
option temp=35
tran 50n 0.5m 0 100n
meas tran ta when v(clk)=0.9 td=0.39m rise=1
meas tran tb when v(clk)=0.9 td=0.39m rise=11
let f_35_khz = 10 / (tb - ta) / 1e3
option temp=70
tran 50n 0.5m 0 100n
meas tran ta when v(clk)=0.9 td=0.39m rise=1
meas tran tb when v(clk)=0.9 td=0.39m rise=11
let f_70_khz = 10 / (tb - ta) / 1e3
let fmax = max(f_0_khz, max(f_35_khz, f_70_khz))
let fmin = min(f_0_khz, min(f_35_khz, f_70_khz))
let shift_pct = 100 * (fmax - fmin) / f_35_khz
print f_0_khz f_35_khz f_70_khz shift_pct
.endc
.end
