turtle-tick coretemp: core-only lock at 0, 35 and 70 C, trim code 8
* core and bias as transistors, the bench oscillator in place of vco and nov (as in mc.sp);
* one lock a temperature from run at 10 us, frequency over bench-clock cycles 60 to 70;
* settle_pct compares it with cycles 50 to 60 of the same lock

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include bench_clock.sp

.include core_lock.sp
vsup vdd 0 {vdd}

rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

.save v(ph)

.control
set num_threads=1
option temp=0
tran 100n 1m 0 200n
meas tran ta0 when v(ph)=50
meas tran tb0 when v(ph)=60
meas tran tc0 when v(ph)=70
option temp=35
tran 100n 1m 0 200n
meas tran ta35 when v(ph)=50
meas tran tb35 when v(ph)=60
meas tran tc35 when v(ph)=70
option temp=70
tran 100n 1m 0 200n
meas tran ta70 when v(ph)=50
meas tran tb70 when v(ph)=60
meas tran tc70 when v(ph)=70
let f_0_khz = 10/(tran1.tc0 - tran1.tb0)/1e3
let f_35_khz = 10/(tran2.tc35 - tran2.tb35)/1e3
let f_70_khz = 10/(tran3.tc70 - tran3.tb70)/1e3
let settle_0_pct = ((tran1.tb0 - tran1.ta0)/(tran1.tc0 - tran1.tb0) - 1)*100
let settle_35_pct = ((tran2.tb35 - tran2.ta35)/(tran2.tc35 - tran2.tb35) - 1)*100
let settle_70_pct = ((tran3.tb70 - tran3.ta70)/(tran3.tc70 - tran3.tb70) - 1)*100
let fmax = f_0_khz
if f_35_khz > fmax
  let fmax = f_35_khz
end
if f_70_khz > fmax
  let fmax = f_70_khz
end
let fmin = f_0_khz
if f_35_khz < fmin
  let fmin = f_35_khz
end
if f_70_khz < fmin
  let fmin = f_70_khz
end
let shift_pct = (fmax - fmin)/f_35_khz*100
print f_0_khz f_35_khz f_70_khz shift_pct settle_0_pct settle_35_pct settle_70_pct
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
