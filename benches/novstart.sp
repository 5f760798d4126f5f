novstart: nov alone from clk = 1, run = 0; start from en, phi1 duty, non-overlap gap, supply current
.include ../blocks/nov.sp
.param tstep=1n
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddf vddf 0 {vdd}
* reference unit for the starved delays: 25 nA into a unit diode
ibias vddf vbn 25n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ring: 200 kHz, 20 ns edges, through a source resistance
vring rs 0 pulse(0 {vdd} 1u 20n 20n 2.48u 5u)
rring rs ring 10k
* a: en high from the start; b: en rises at 20 us
vena ens 0 {vdd}
rena ens ena 10k
venb enbs 0 pwl(0 0 20u 0 20.01u {vdd})
renb enbs enb 10k
xa vdda 0 vbn ena ring phi1 phi1b phi2 phi2b clk run nov
xb vddb 0 vbn enb ring bphi1 bphi1b bphi2 bphi2b bclk brun nov
* loads: a flip-flop's clock pin and 50 fF of wire on clk, 20 fF on each phase
xfa clk 0 0 0 vddf vddf qa sky130_fd_sc_hd__dfxtp_1
xfb bclk 0 0 0 vddf vddf qb sky130_fd_sc_hd__dfxtp_1
cwa clk 0 50f
cwb bclk 0 50f
c1a phi1 0 20f
c2a phi1b 0 20f
c3a phi2 0 20f
c4a phi2b 0 20f
c1b bphi1 0 20f
c2b bphi1b 0 20f
c3b bphi2 0 20f
c4b bphi2b 0 20f
* forced start: clk = 1, run = 0
.ic v(xa.s)=0 v(xa.q)={vdd} v(xa.qb)=0 v(xa.m)=0 v(xa.runb)={vdd} v(run)=0
.ic v(xb.s)=0 v(xb.q)={vdd} v(xb.qb)=0 v(xb.m)=0 v(xb.runb)={vdd} v(brun)=0
.save v(clk) v(bclk) v(phi1) v(phi2) i(vdda)
.tran 1n 100u 0 10n
.control
set num_threads=1
run
let h = v(clk)[0]*0 + 0.5*vecmax(v(clk))
let n = length(time)
let tt = time[1,n-1]
* first rising edge of each clk
let ca = v(clk) gt h
let ra = (ca[1,n-1] - ca[0,n-2]) gt 0.5
let cb = v(bclk) gt h
let rb = (cb[1,n-1] - cb[0,n-2]) gt 0.5
let na = mean(ra)*length(ra)
let nb = mean(rb*(tt gt 20u))*length(rb)
let start_a_us = 100
let start_b_us = 100
if na > 0
  let start_a_us = vecmin(tt*ra + 1*(1-ra))/1u
end
if nb > 0
  let start_b_us = (vecmin(tt*rb*(tt gt 20u) + 1*(1-rb*(tt gt 20u))) - 20u)/1u
end
* steady clocking of a, whole periods from 40 us
let ws = ra*(tt ge 40u)
let nw = mean(ws)*length(ws)
let phi1_duty_pct = 0
let gap_ns = 0
let idd_na = 0
if nw > 2
  let tf = vecmin(tt*ws + 1*(1-ws))
  let tl = vecmax(tt*ws)
  let win = (time ge tf) and (time le tl)
  let hi1 = integ((v(phi1) gt h)*win)
  let phi1_duty_pct = 100*hi1[n-1]/(tl-tf)
* interpolated edge times; each window holds the same clock events of both phases
  let w0 = tf - 0.5u
  let w1 = tl - 0.5u
  let p1 = v(phi1)
  let p2 = v(phi2)
  let y0 = p1[0,n-2]
  let y1 = p1[1,n-1]
  let z0 = p2[0,n-2]
  let z1 = p2[1,n-1]
  let t0 = time[0,n-2]
  let inw = (tt ge w0) and (tt lt w1)
  let r1 = (y0 lt h) and (y1 ge h) and inw
  let f1 = (y0 ge h) and (y1 lt h) and inw
  let r2 = (z0 lt h) and (z1 ge h) and inw
  let f2 = (z0 ge h) and (z1 lt h) and inw
  let x1 = t0 + (h - y0)/(y1 - y0 + 1e3*(1 - r1 - f1))*(tt - t0)
  let x2 = t0 + (h - z0)/(z1 - z0 + 1e3*(1 - r2 - f2))*(tt - t0)
  let nr1 = mean(r1)*length(r1)
  let nf2 = mean(f2)*length(f2)
  let nr2 = mean(r2)*length(r2)
  let nf1 = mean(f1)*length(f1)
  if (nr1 > 0) & (nr1 = nf2) & (nr2 > 0) & (nr2 = nf1)
    let ga = (mean(x1*r1) - mean(x2*f2))*length(r1)/nr1
    let gb = (mean(x2*r2) - mean(x1*f1))*length(r1)/nr2
    let gap_ns = ga/1n
    if gb < ga
      let gap_ns = gb/1n
    end
  end
  let qa = integ(i(vdda)*win)
  let idd_na = -qa[n-1]/(tl-tf)/1n
end
print start_a_us start_b_us phi1_duty_pct gap_ns idd_na
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
