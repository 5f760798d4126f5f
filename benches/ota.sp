turtle-tick ota bench
* ota at trim code 8, loaded by the vco's tuning input: gain, unity-gain frequency, phase margin and current in the quasi-open-loop circuit, slew in the follower (section 2 of a paper on teaching the optimisation of integrated analog circuits with SPICE simulations)
* the same figures again at the loop's own operating point (gain_loop_db, ugf_loop_hz,
* pm_loop_deg): the whole circuit at the same code locks for 0.5 ms, and the quasi-open-loop
* circuit is read with its output at the locked vctrl and its inputs at the locked vtap

.include ../blocks/turtle_tick.sp

vsup vdd 0 {vdd}
vqol vddq 0 {vdd}

* bias from the reference; itc has no device yet and goes to the r branch level
xbias vdd 0 run vbp vbn itc bias_ok bias
ritc itc 0 2meg
cwvbp vbp 0 50f

* run high, trim code 8; run falls during the lock, which parks the load vcos' rings
vrun runsrc 0 {vdd}
rrun runsrc run 10k
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 vdd 10k

* quasi-open-loop; the paper's 1000 kohm would load rout (about 1 Gohm)
xqol vddq 0 run vbp t0 t1 t2 t3 qinp qinn qout ota
vqinp qinp 0 dc 0.2 ac 1
rqfb qout qfb 1e12
vqshift qfb qinn dc 0.7
cqfb qinn 0 1
* the vco's tuning input, and the wire load
xqvco vdd 0 run vbn qout qring vco
cqwire qout 0 0.3p

* follower, 0.2 V steps
xfol vdd 0 run vbp t0 t1 t2 t3 finp finn fout ota
vfinp finp 0 pulse(0.15 0.35 0.1m 1u 1u 0.5m 1m)
vfshift fout finn dc 0.7
xfvco vdd 0 run vbn fout fring vco
cfwire fout 0 0.3p

* the whole circuit at the same code, held off (en low) through the first operating point and
* the follower's transient; its clk drives a kit flip-flop's clock pin, as in the loop bench
xlock vdd 0 len t0 t1 t2 t3 lclk turtle_tick
xlff lclk 0 0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
vlen lensrc 0 pwl(0 0 2m 0 2.01m {vdd})
rlen lensrc len 10k
clen len 0 1p

* device bypass lets the operating point settle falsely (vbp at 0.26 V, 6 mA from vddq)
.option bypass=0
.nodeset v(qout)=0.9 v(fout)=0.85 v(vbp)=0.74 v(vbn)=0.55

.save v(qout) v(fout) v(qinn) i(vqol) v(xlock.vctrl) v(xlock.xcore.vtap)

.control
set num_threads=1
op
let idd_na = -i(vqol)*1e9
print idd_na

ac dec 20 1m 1meg
let ph = cph(v(qout))*180/pi
meas ac m_gain find vdb(qout) at=1m
meas ac m_ugf when vdb(qout)=0
meas ac m_phase find ph at=m_ugf
let gain_db = m_gain
let ugf_hz = m_ugf
let pm_deg = 180 + m_phase
print gain_db ugf_hz pm_deg

* slew between 10 and 50 % of each step, where the pair is fully switched
tran 1u 1m 0 1u
meas tran m_r1 when v(fout)=0.87 rise=1
meas tran m_r2 when v(fout)=0.95 rise=1
meas tran m_f1 when v(fout)=1.03 fall=1
meas tran m_f2 when v(fout)=0.95 fall=1
let sr_pos_vpms = 0.08/(m_r2-m_r1)/1000
let sr_neg_vpms = 0.08/(m_f2-m_f1)/1000
print sr_pos_vpms sr_neg_vpms

* the loop's operating point: en rises at 10 us; vctrl and vtap averaged over the last 50 us
* of 0.5 ms, within 5 mV of the loop bench's vctrl at every corner (at ss_cold the reference
* still settles then). The quasi-open-loop circuit and the follower are powered down
* meanwhile, so that only the locked ring runs, and bypass is on as in the loop bench;
* both come back for the operating point
let vdd_v = @vsup[dc]
set vdd_s = $&vdd_v
alter @vlen[pwl] = [ 0 0 10u 0 10.01u $vdd_s ]
alter vrun dc = 0
option bypass=1
tran 50n 0.5m 0 100n
option bypass=0
alter vrun dc = $vdd_s
meas tran m_vctrl_loop avg v(xlock.vctrl) from=0.45m to=0.5m
meas tran m_vtap_loop avg v(xlock.xcore.vtap) from=0.45m to=0.5m
let vctrl_loop_v = m_vctrl_loop
let vtap_loop_v = m_vtap_loop
print vctrl_loop_v vtap_loop_v
let vshift_loop = m_vctrl_loop - m_vtap_loop
alter vqinp dc = $&vtap_loop_v
alter vqshift dc = $&vshift_loop
op
ac dec 20 1m 1meg
let ph_loop = cph(v(qout))*180/pi
meas ac m_gain_loop find vdb(qout) at=1m
meas ac m_ugf_loop when vdb(qout)=0
meas ac m_phase_loop find ph_loop at=m_ugf_loop
let gain_loop_db = m_gain_loop
let ugf_loop_hz = m_ugf_loop
let pm_loop_deg = 180 + m_phase_loop
print gain_loop_db ugf_loop_hz pm_loop_deg
* cpu time of the analyses, for the simulation table
rusage time
.endc
.end
