turtle-tick mc: frequency error from 100 kHz before trim, one mismatch sample, trim code 8
* a short lock from the preset: en at 10 us, frequency over clk cycles 34 to 44 after en

.include ../blocks/turtle_tick.sp

vsup vdd 0 {vdd}
xdut vdd 0 en t0 t1 t2 t3 clk turtle_tick
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(clk)

.control
set num_threads=1
tran 50n 0.45m 0 100n
meas tran ta when v(clk)=0.8 td=0.34m rise=1
meas tran tb when v(clk)=0.8 td=0.34m rise=11
let freq_khz = 10 / (tb - ta) / 1e3
let ferr_pct = freq_khz - 100
print freq_khz ferr_pct
.endc
.end
