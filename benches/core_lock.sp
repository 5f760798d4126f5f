* core_lock: core and bias as transistors locked to the bench oscillator (a test fixture, not IP)
* run rises at 10 us through pin resistance; the deck includes the blocks and bench_clock.sp, and
* supplies vdd
xbias vdd 0 run vbp vbn itc bias_ok bias
xcore vdd 0 run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl core
xclock vdd 0 run vbn vctrl ph phi1 phi1b phi2 phi2b bench_clock
cwvbn vbn 0 30f

vrun runsrc 0 pwl(0 0 10u 0 10.01u {vdd})
rrun runsrc run 10k
cwrun run 0 30f
