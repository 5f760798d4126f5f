turtle-tick noise: frequency noise and period jitter at trim code 8, a small-signal estimate of the locked loop
* ngspice has no periodic noise analysis and its devices make no noise in a transient, so these
* figures are estimates from .noise on the loop linearised at its locked state:
* - the switched Cs is an equivalent resistor 1/(f Cs) from vc to ground (rsc). Its thermal noise,
*   4kT f Cs, stands for the kT/C noise that Cs takes from vc each cycle, a fair match well below
*   f. Phases are held with phi1 on, so Cs sits on vc beside its hold capacitor: the pole on vc is
*   at 5.3 kHz here and 6.4 kHz in the sampled circuit.
* - the clock is f = f_nom (1 + k_rel u): k_rel is the vco's relative gain, k_ring_pv of the
*   vcotune bench; u is the change of the vco's tuning input, read from the vco's own mirror
*   nodes vpt (p starvers) and vnt (n starvers), each referred to vctrl by its gain from vctrl
*   and weighted by half (rising and falling edges taken as equal shares of the period). A
*   noiseless source (bsc) adds the rest of f Cs to rsc's conductance, so the loop is closed as in
*   the circuit, and the noise of the vco's tuning path (xmt, rdeg, the pmos diodes, the
*   nmos-side mirror xpm and xnd) reaches f as in the circuit.
* - bias, matched sources, resistor string, tap mux and OTA are the transistor blocks. The
*   extracted core adds wiring capacitance and no noise source, so rcnet and ota come from their
*   schematics. The vco runs (run high) with its ring nodes held by sources, since a running ring
*   has no operating point.
* - figures: vctrl noise (10 Hz to 100 kHz); the relative frequency noise (10 Hz to 100 kHz, and
*   10 Hz to 1 kHz, inside the loop's crossover); one period's rms jitter, the frequency averaged
*   over a period, sinc^2 weighted (10 Hz to 1 MHz); each group's share of the noise power of u;
*   the model's loop crossover and phase margin, to set beside the loop bench's fc_hz and pm_deg.
* Not in these figures: the starvers' and ring switches' own noise (by hand, ten independent
*   starvers at the unit current add a tenth of one unit's relative noise power to the period,
*   where xpm and xnd add a half), the sampling of vc (aliasing above f/2), noise below 10 Hz.
* The solver: ngspice refuses .noise under KLU ("not (yet) supported with 'option KLU'"), so the
* deck's .options sparse, read after the project's klu, selects Sparse 1.3; the log names it.

.include ../blocks/bias.sp
.include ../blocks/rcnet.sp
.include ../blocks/rstring.sp
.include ../blocks/ota.sp
.include ../blocks/vco.sp

vsup vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn itc bias_ok bias
* the core's blocks in the locked state: run and loop high, preset off
xrc vdd 0 vdd vbp itc phi1 phi1b phi2 phi2b t0 t1 t2 t3 vtap vc rcnet
xota vdd 0 vdd vbp t0 t1 t2 t3 vc vtap vy ota
* vinj: the noise analysis's input, between the OTA's output and the vco's tuning input vx
vinj vx vy dc 0 ac 1
xvco vdd 0 vdd vbn vx ring vco
* the ring held as when parked
vn1 xvco.n1 0 {vdd}
vn2 xvco.n2 0 0
vn3 xvco.n3 0 {vdd}
vn4 xvco.n4 0 0
vn5 xvco.n5 0 {vdd}
* wire loads as in the top level
cwvbp vbp 0 50f
cwvbn vbn 0 30f
cwring ring 0 10f

* phases held: Cs on vc
vp1 phi1 0 {vdd}
vp1b phi1b 0 0
vp2 phi2 0 0
vp2b phi2b 0 {vdd}
* trim code 8
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* the switched capacitor at its locked state
* cs_eq: Cs 4.94 pF and about 50 fF of wiring on cs; k_rel and vlock: vcotune at tt, 2.99 /V
* at vctrl 0.751 V; vcotune gave 3.84 /V at 0.724 V at ss_cold and 2.47 /V at 0.765 V at ff_hot,
* to be set as the corner's params, since the frequency figures above the crossover follow k_rel
.param cs_eq=4.99p f_nom=100k k_rel=2.99 vlock=0.751
.csparam f_nom={f_nom} k_rel={k_rel} vlock={vlock}
rsc vc 0 {1/(f_nom*cs_eq)}
* the floor at a tenth of f_nom keeps the conductance positive, so the operating point has one
* solution (without it, vctrl at 0 V and a negative f also solve the loop)
bsc vc 0 i = cs_eq*f_nom*(max(0.1, 1 + k_rel*v(u)) - 1)*v(vc)
* u: with mode = 1, vx itself (to find the lock); with mode = 0, the mirror nodes, each from its
* level at the lock (vpt0, vnt0) over its gain from vx (gp, gn), plus u at the lock (u0)
bu u 0 v = v(mode)*(v(vx) - vlock) + (1 - v(mode))*(v(u0) + 0.5*(v(xvco.vpt) - v(vpt0))/v(gp)
+ + 0.5*(v(xvco.vnt) - v(vnt0))/v(gn))
* the control section sets these after the first operating point
vmode mode 0 dc 1
vu0 u0 0 dc 0
vvpt0 vpt0 0 dc 0
vvnt0 vnt0 0 dc 0
vgp gp 0 dc -1
vgn gn 0 dc 1

.options sparse
* the reference's settled state: its hold-off is timed, so the operating point must find bias_ok high
.nodeset v(bias_ok)={vdd} v(xbias.okd)={vdd} v(xbias.okc)=0 v(vx)={vlock} v(vc)=0.2 v(vtap)=0.2

.control
set num_threads=1
* the lock, with f following vx
op
if v(bias_ok) < v(vdd)/2
  echo "noise: operating point with bias_ok low"
  quit 1
end
let vctrl_v = v(vx)
let f_lock_khz = f_nom*(1 + k_rel*(v(vx) - vlock))/1e3
let kvco_khz_pv = f_nom*k_rel/1e3
print vctrl_v f_lock_khz kvco_khz_pv
set s_fl = "$&f_lock_khz"
set s_k = "$&kvco_khz_pv"
set s_u0 = "$&vctrl_v"
let m = v(xvco.vpt)
set s_vpt0 = "$&m"
let m = v(xvco.vnt)
set s_vnt0 = "$&m"
* the tuning path's gains from vx to vpt and vnt, at 10 Hz
ac lin 1 10 10
let m = real(v(xvco.vpt)/v(vx))
set s_gp = "$&m"
let m = real(v(xvco.vnt)/v(vx))
set s_gn = "$&m"
* f now follows the mirror nodes, from the same lock
alter vu0 dc = $s_u0 - vlock
alter vvpt0 dc = $s_vpt0
alter vvnt0 dc = $s_vnt0
alter vgp dc = $s_gp
alter vgn dc = $s_gn
alter vmode dc = 0
op
* the same lock: f moves by lock_shift_ppm
let lock_shift_ppm = 1e6*(f_nom*(1 + k_rel*v(u))/($s_fl*1e3) - 1)
print lock_shift_ppm

* the loop gain T = -v(vy)/v(vx)
ac dec 50 100 100k
let t = -v(vy)/v(vx)
let t_mag = mag(t)
let t_ph = 180*cph(t)/pi
meas ac model_fc_hz when t_mag=1
meas ac m_ph find t_ph at=model_fc_hz
let model_pm_deg = 180 + m_ph
print model_pm_deg

* the noise at vctrl (vx), 10 Hz to 100 kHz
noise v(vx) vinj dec 20 10 100k
setplot previous
let vn = onoise_spectrum
let n = length(vn)
let fr = real(frequency)
let df = fr[1,n-1] - fr[0,n-2]
let vn2 = vn^2
let a = 0.5*(vn2[1,n-1] + vn2[0,n-2])*df
let vctrl_noise_uv = 1e6*sqrt(mean(a)*(n-1))
* densities at 1 kHz (inside the crossover) and 10 kHz (outside): points 40 and 60
let vctrl_nv_1k = vn[40]*1e9
let vctrl_nv_10k = vn[60]*1e9
print vctrl_noise_uv vctrl_nv_1k vctrl_nv_10k

* the noise of u, 10 Hz to 1 MHz: the clock's relative frequency noise is k_rel u/(1 + k_rel u0)
noise v(u) vinj dec 20 10 1meg 1
setplot previous
let fr = real(frequency)
let n = length(fr)
let df = fr[1,n-1] - fr[0,n-2]
let fl = $s_fl*1e3
let sy = ($s_k*1e3*onoise_spectrum/fl)^2
* up to 100 kHz (point 80), and up to 1 kHz (point 40)
let a = 0.5*(sy[1,n-1] + sy[0,n-2])*df
let b100k = fr[1,n-1] le 1.001e5
let b1k = fr[1,n-1] le 1.001e3
let freq_noise_ppm = 1e6*sqrt(mean(a*b100k)*(n-1))
let freq_noise_1k_ppm = 1e6*sqrt(mean(a*b1k)*(n-1))
* one period's jitter, 10 Hz to 1 MHz: the frequency averaged over a period, sinc^2 weighted
let x = pi*fr/fl
let syw = sy*(sin(x)/x)^2
let a = 0.5*(syw[1,n-1] + syw[0,n-2])*df
let jitter_ps = 1e12*sqrt(mean(a)*(n-1))/fl
* the loop's suppression of noise at the vco's input, at 1 kHz: v(u)/v(vinj)
let sens_1k_db = 20*log10(onoise_spectrum[40]/inoise_spectrum[40])
print freq_noise_ppm freq_noise_1k_ppm jitter_ps sens_1k_db

* shares of the noise power of u, 10 Hz to 1 MHz, by group
* (a variable's name runs on through dots, so the suffixes are variables of their own)
setplot next
set pf = .msky130_fd_pr__pfet_01v8
set nf = .msky130_fd_pr__nfet_01v8
set rb = .rbody
set rh = .rhead
let tot2 = onoise_total^2
let p_src = 0
foreach d xmr1a xmr1b xmr2a xmr2b xmr3a xmr3b xmr4a xmr4b xmr5a xmr5b xmr6a xmr6b xmr7a xmr7b xmr8a xmr8b xmc1a xmc1b xmc2a xmc2b xmc3a xmc3b xmc4a xmc4b xmc5a xmc5b xmc6a xmc6b xmc7a xmc7b xmc8a xmc8b
  let p_src = p_src + onoise_total.m.xrc.$d$pf^2
end
let p_res = 0
foreach d xrt0a xrt0b xrt1a xrt1b xrt2a xrt2b xrt3a xrt3b xrt4a xrt4b xrt5a xrt5b xrt6a xrt6b xrt7a xrt7b xrt8a xrt8b xrt9a xrt9b xrt10a xrt10b xrt11a xrt11b xrt12a xrt12b xrt13a xrt13b xrt14a xrt14b xru1a xru1b xru2a xru2b xru3a xru3b xru4a xru4b xru5a xru5b xru6a xru6b xru7a xru7b xru8a xru8b xru9a xru9b xru10a xru10b xru11a xru11b xru12a xru12b xru13a xru13b xru14a xru14b xru15a xru15b xru16a xru16b
  let p_res = p_res + onoise_total_r.xrc.$d$rb^2 + onoise_total_r.xrc.$d$rh^2
end
let p_cs = onoise_total_rsc^2
let p_ota = onoise_total_r.xota.xnull$rb^2 + onoise_total_r.xota.xnull$rh^2
foreach d xpair_inn xpair_inp xmain1 xmain2 xmain3 xmain4 xmain5 xmain6 xmain7 xboost_enable xboost1 xboost2 xboost3 xboost4 xboost5 xboost6 xboost7 xsource xsource_on
  let p_ota = p_ota + onoise_total.m.xota.$d$pf^2
end
foreach d xload_diode xload_diode2 xload_out xload_out2 xdrive xdrive_on
  let p_ota = p_ota + onoise_total.m.xota.$d$nf^2
end
let p_vco = onoise_total_r.xvco.xrdeg$rb^2 + onoise_total_r.xvco.xrdeg$rh^2
foreach d xpd1 xpd2 xpd3 xpd4 xpm
  let p_vco = p_vco + onoise_total.m.xvco.$d$pf^2
end
foreach d xmt xnd
  let p_vco = p_vco + onoise_total.m.xvco.$d$nf^2
end
let share_sources_pct = 100*p_src/tot2
let share_string_pct = 100*p_res/tot2
let share_cs_pct = 100*p_cs/tot2
let share_ota_pct = 100*p_ota/tot2
let share_vco_pct = 100*p_vco/tot2
let share_rest_pct = 100 - share_sources_pct - share_string_pct - share_cs_pct - share_ota_pct - share_vco_pct
print share_sources_pct share_string_pct share_cs_pct share_ota_pct share_vco_pct share_rest_pct
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
