turtle-tick loop: frequency-loop gain and phase margin, loop broken at vctrl, trim code 8
* a voltage source in series between the OTA's output (vy) and the vco's tuning input (vx)
* injects six tones of 1.5 mV from 1 to 8 kHz once locked; transistors on both sides.
* benches/measure.py takes T = -Y/X at each tone over 0.6 to 1.6 ms (whole periods of
* every tone) and interpolates the crossover and the phase margin

.include ../blocks/bias.sp
.include ../blocks/core.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include ../blocks/vco.sp
.include ../blocks/nov.sp
.include tick_ctrl_pins.sp

* the supply ramps from 0 in 5 us with en low, so the run starts from the unpowered circuit: a DC
* solution at full supply can hold run high, bias_ok high and vctrl at the rail, a state that no
* power-up reaches (seen at ss, 1.98 V, 0 C: 0.7 ms to slew back)
vsup vdd 0 pwl(0 0 5u {vdd})
xbias vdd 0 run vbp vbn itc bias_ok bias
xcore vdd 0 run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vy core
binj vx vy v = u(time - 0.45m) * 1.5m * (sin(6283.19 * (time - 0.45m) + 0.0000) + sin(12566.4 * (time - 0.45m) + 0.5236)
+ + sin(18849.6 * (time - 0.45m) + 2.0944) + sin(25132.7 * (time - 0.45m) + 4.7124)
+ + sin(37699.1 * (time - 0.45m) + 8.3776) + sin(50265.5 * (time - 0.45m) + 13.0900))
xvco vdd 0 run vbn vx ring vco
xnov vdd 0 vbn en ring phi1 phi1b phi2 phi2b clk run nov

* wire loads as in the top level
cwrun run 0 30f
cwvbp vbp 0 50f
cwvbn vbn 0 30f
cwok bias_ok 0 10f
cwring ring 0 10f
cwp1 phi1 0 10f
cwp1b phi1b 0 10f
cwp2 phi2 0 10f
cwp2b phi2b 0 10f

* trim code through pin resistance: code 8, or another by --at code=N (make loop-codes)
.param code=8
vt0 b0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 b3 0 {vdd * floor(code / 8)}
rt0 b0 t0 10k
rt1 b1 t1 10k
rt2 b2 t2 10k
rt3 b3 t3 10k
xpins 0 clk run bias_ok tick_ctrl_pins
ven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})
ren ensrc en 10k
cen en 0 1p

.save v(vx) v(vy) v(clk)

.control
set num_threads=1
tran 50n 1.6m 0 100n
let x = v(vx)
let y = v(vy)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata loop.dat x y clk
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
