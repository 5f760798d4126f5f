* bias: settling of the mirrored reference current after run rises and after a 1 ms supply ramp
.include ../blocks/bias.sp

* case 1: supply at vdd, run rising at 20 us
vsa sa 0 {vdd}
via sa da 0
xa da 0 runa vbpa vbna itca oka bias
vra rsa 0 pwl(0 0 20u 0 20.01u {vdd})
rra rsa runa 10k
* itc goes to the r branch, near 0.2 V
vta itca 0 0.2
cka oka 0 5f
* gate loads: 28 pmos and 6 nmos units, about 2 pF and 0.5 pF
xlpa 0 vbpa sa sa sky130_fd_pr__pfet_01v8 w=1 l=20 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna sa vbna 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit mirrors, the measured reference current
xupa upa vbpa sa sa sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vupa upa 0 {vdd/2}
xuna una vbna 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vuna sa una {vdd/2}

* case 2: supply ramp 0 to vdd in 1 ms, run tied to the supply
vsb sb 0 pwl(0 0 1m {vdd})
vib sb db 0
xb db 0 runb vbpb vbnb itcb okb bias
rrb sb runb 10k
vtb itcb 0 0.2
ckb okb 0 5f
xlpb 0 vbpb sb sb sky130_fd_pr__pfet_01v8 w=1 l=20 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb sb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupb upb vbpb sb sb sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vupb upb 0 {vdd/2}

.option method=gear
* device bypass skips devices whose gates move by less than the tolerance in a step, which
* froze the nA tail: the last few % settled with a 33 us time constant instead of 18 us
* (bypass off agrees with reltol=1e-5)
.option bypass=0
.save i(vupa) i(vuna) i(via) i(vupb) v(oka) v(okb) v(sa)

.control
set num_threads=1
tran 0.1u 1.2m 0 0.2u
let ia = i(vupa)
let ib = i(vupb)
meas tran iaf avg ia from=1.18m to=1.2m
meas tran ibf avg ib from=1.18m to=1.2m
meas tran inf avg i(vuna) from=1.18m to=1.2m
meas tran idd avg i(via) from=1.18m to=1.2m
meas tran ipd avg i(via) from=10u to=19u
* last time out of 2 %, from run (20 us) and from the ramp's end (1 ms)
let oa = abs(ia - iaf) gt 0.02*abs(iaf)
let ob = abs(ib - ibf) gt 0.02*abs(ibf)
let ta = vecmax(oa*(time - 20u))
let tb = vecmax(ob*(time - 1m))
let deada = abs(iaf) lt 1e-9
let deadb = abs(ibf) lt 1e-9
let settle_run_us = (deada*1180u + (1 - deada)*ta)*1e6
let settle_ramp_us = (deadb*200u + (1 - deadb)*tb)*1e6
let settle_us = settle_run_us
if settle_ramp_us > settle_run_us
  let settle_us = settle_ramp_us
end
* bias_ok: first time high after run
let hi = v(oka) gt 0.5*v(sa)
let ok_us = (vecmin(hi*time + (1 - hi)*1.2m) - 20u)*1e6
let iref_na = iaf*1e9
let iunit_n_na = inf*1e9
let idd_na = idd*1e9
let pd_na = ipd*1e9
print settle_us settle_run_us settle_ramp_us ok_us iref_na iunit_n_na idd_na pd_na
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
