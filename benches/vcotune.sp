vcotune: ring frequency and vco supply current against vctrl, loaded by nov; k_ring and vctrl at 200 kHz
.include ../blocks/vco.sp
.include ../blocks/nov.sp
vddv vddv 0 {vdd}
vddn vddn 0 {vdd}
* run rises from the parked state at 1 us
vrs runs 0 pwl(0 0 1u 0 1.01u {vdd})
rrun runs runv 10k
ven ens 0 {vdd}
ren ens en 10k
* vctrl steps through a source resistance: 120 us at 0.5 V, then 60 us each
vcs vcs 0 pwl(0 0.5 120u 0.5 120.1u 0.7 180u 0.7 180.1u 0.9 240u 0.9 240.1u 1.1 300u 1.1 300.1u 1.3 360u 1.3)
rcs vcs vctrl 100k
xv vddv 0 runv 0 vctrl ring vco
* reference unit for nov's starved delays: 25 nA into a unit diode
ibn vddn vbnn 25n
xbn vbnn vbnn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn vddn 0 vbnn en ring phi1 phi1b phi2 phi2b clk run nov
xf clk 0 0 0 vddn vddn q sky130_fd_sc_hd__dfxtp_1
cw clk 0 50f
c1 phi1 0 20f
c2 phi1b 0 20f
c3 phi2 0 20f
c4 phi2b 0 20f
.save v(ring) i(vddv)
.tran 2n 360u 0 20n
.control
set num_threads=1
run
let h = 0.5*vecmax(v(ring))
let n = length(time)
let tt = time[1,n-1]
let up = v(ring) gt h
let re = (up[1,n-1] - up[0,n-2]) gt 0.5
compose vk values 0.5 0.7 0.9 1.1 1.3
compose fk values 0 0 0 0 0
compose ik values 0 0 0 0 0
* each step: whole periods from 15 us after the step
compose wak values 15u 135u 195u 255u 315u
let k = 0
while k < 5
  let wa = wak[k]
  let wb = wak[k] + 45u
  if k = 0
    let wb = 120u
  end
  let eg = re*(tt ge wa)*(tt lt wb)
  let nedge = mean(eg)*length(eg)
  if nedge > 2
    let tf = vecmin(tt*eg + 1*(1-eg))
    let tl = vecmax(tt*eg)
    let fk[k] = (nedge - 1)/(tl - tf)
    let q = integ(i(vddv)*((time ge tf) and (time le tl)))
    let ik[k] = -q[n-1]/(tl - tf)
  end
  let k = k + 1
end
let f_khz_1 = fk[0]/1e3
let f_khz_2 = fk[1]/1e3
let f_khz_3 = fk[2]/1e3
let f_khz_4 = fk[3]/1e3
let f_khz_5 = fk[4]/1e3
* near 200 kHz: the segment that brackets it, linear in vctrl
let k_ring_pv = 0
let idd_na = 0
let vctrl_200k = 0
let k = 0
while k < 4
  if (fk[k] > 0) & (fk[k] <= 200e3) & (fk[k+1] > 200e3)
    let s = (fk[k+1] - fk[k])/(vk[k+1] - vk[k])
    let vctrl_200k = vk[k] + (200e3 - fk[k])/s
    let k_ring_pv = s/200e3
    let idd_na = (ik[k] + (ik[k+1] - ik[k])*(200e3 - fk[k])/(fk[k+1] - fk[k]))/1n
  end
  let k = k + 1
end
print f_khz_1 f_khz_2 f_khz_3 f_khz_4 f_khz_5 k_ring_pv idd_na vctrl_200k
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
