* turtle_tick: top level, wiring only

.include bias.sp
.include core.sp
.include rcnet.sp
.include ota.sp
.include vco.sp
.include nov.sp

.subckt turtle_tick vdd vss en t0 t1 t2 t3 clk_out
xbias vdd vss run vbp vbn itc bias_ok bias
xcore vdd vss run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl core
xvco vdd vss run vbn vctrl ring vco
xnov vdd vss vbn en ring phi1 phi1b phi2 phi2b clk_out run nov

* wire loads between blocks (estimated)
cwrun run vss 30f
cwvbp vbp vss 50f
cwvbn vbn vss 30f
cwok bias_ok vss 10f
cwring ring vss 10f
cwp1 phi1 vss 10f
cwp1b phi1b vss 10f
cwp2 phi2 vss 10f
cwp2b phi2b vss 10f
.ends turtle_tick
