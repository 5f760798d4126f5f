turtle-tick ota bench
* ota at trim code 8, loaded by the vco's tuning input: gain, unity-gain frequency, phase margin and current in the quasi-open-loop circuit, slew in the follower (section 2 of a paper on teaching the optimisation of integrated analog circuits with SPICE simulations)
* the gain, unity-gain frequency and phase margin again with out at 0.65 V (gain_lo_db,
* ugf_lo_hz, pm_lo_deg), so that the two readings bracket the loop's own vctrl

.include ../blocks/ota.sp
.include ../blocks/bias.sp
.include ../blocks/vco.sp

vsup vdd 0 {vdd}
vqol vddq 0 {vdd}

* bias from the reference; itc has no device yet and goes to the r branch level
xbias vdd 0 run vbp vbn itc bias_ok bias
ritc itc 0 2meg
cwvbp vbp 0 50f

* run high, trim code 8
rrun run vdd 10k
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
* the load vcos are parked (run low): their tuning gate is the load, and a running ring has no
* operating point, so at ss_cold every stepping method failed with the follower's ring running
xqvco vdd 0 0 vbn qout qring vco
cqwire qout 0 0.3p

* follower, 0.2 V steps
xfol vdd 0 run vbp t0 t1 t2 t3 finp finn fout ota
vfinp finp 0 pulse(0.15 0.35 0.1m 1u 1u 0.5m 1m)
vfshift fout finn dc 0.7
xfvco vdd 0 0 vbn fout fring vco
cfwire fout 0 0.3p

* device bypass lets the operating point settle falsely (vbp at 0.26 V, 6 mA from vddq)
.option bypass=0
* the reference's settled state: its hold-off (okd, okc) is timed, so a transient operating point
* would leave bias_ok low and the ota preset (seen at ss, 1.62 V, 0 C); the run stops if it is
.nodeset v(bias_ok)={vdd} v(xbias.okd)={vdd} v(xbias.okc)=0

.save v(qout) v(fout) v(qinn) v(bias_ok) v(vdd) i(vqol)

.control
set num_threads=1
op
if v(bias_ok) < v(vdd)/2
  echo "ota: operating point with bias_ok low"
  quit 1
end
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
* the transient's own operating point may start with bias_ok low (sf, 1.62 V, 0 C): the hold-off
* then runs as at power-up and releases within 50 us; the first step at 0.1 ms must find it high
tran 1u 1m 0 1u
meas tran m_ok find v(bias_ok) at=90u
meas tran m_vdd find v(vdd) at=90u
if m_ok < m_vdd/2
  echo "ota: bias_ok still low at the follower's first step"
  quit 1
end
meas tran m_r1 when v(fout)=0.87 rise=1
meas tran m_r2 when v(fout)=0.95 rise=1
meas tran m_f1 when v(fout)=1.03 fall=1
meas tran m_f2 when v(fout)=0.95 fall=1
let sr_pos_vpms = 0.08/(m_r2-m_r1)/1000
let sr_neg_vpms = 0.08/(m_f2-m_f1)/1000
print sr_pos_vpms sr_neg_vpms

* again with out at 0.65 V: the loop's own vctrl lies between 0.68 V (ss_cold) and 0.87 V
* (ff_hot) (vcotune and loop benches), so the two readings bracket it
alter vqshift dc = 0.45
op
if v(bias_ok) < v(vdd)/2
  echo "ota: operating point with bias_ok low"
  quit 1
end
ac dec 20 1m 1meg
let ph_lo = cph(v(qout))*180/pi
meas ac m_gain_lo find vdb(qout) at=1m
meas ac m_ugf_lo when vdb(qout)=0
meas ac m_phase_lo find ph_lo at=m_ugf_lo
let gain_lo_db = m_gain_lo
let ugf_lo_hz = m_ugf_lo
let pm_lo_deg = 180 + m_phase_lo
print gain_lo_db ugf_lo_hz pm_lo_deg
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
