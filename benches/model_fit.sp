turtle-tick model fit: core and bias locked to the bench clock at codes 4, 8, 12 and three supplies
* benches/model.py puts the corner's header (at this run's temperature), the cells and the run's
* timing (.param t48, .csparam t48, t8end, tstop) in front of this deck. core and bias are
* transistors; the bench clock stands in for vco and nov, since the locked frequency is set by the
* core alone (see the mc bench). run rises at 10 us.
* At the corner's temperature (t48 = 0.8 ms, t8end = 1.25 ms, tstop = 2.4 ms): code 4 until
* 0.8 ms (the start-up from the preset included), code 8 at the corner's supply until 1.25 ms, at
* 1.62 V until 1.6 ms, at 1.98 V until 1.95 ms, then code 12 at the corner's supply until 2.4 ms.
* At the other two temperatures (t48 = 0, t8end = tstop = 0.7 ms): code 8 from the start, 0.7 ms
* (the start-up from the preset takes at most 35 cycles, 0.43 ms at ss_cold).
* Supply steps take 10 us, code steps 10 ns; a code step of 15 to 30 % settles to well under
* 0.1 % in 0.45 ms, as the loop's time constant is under 80 us.
* fit_fN_khz: frequency over the last 10 whole clock cycles before each window's end, counted on
* the bench clock's phase ph (one unit a clock cycle)

.include bench_clock.sp
.include core_lock.sp

vsup vdd 0 pwl(0 0 5u {vdd} 1.25m {vdd} 1.26m 1.62 1.6m 1.62 1.61m 1.98 1.95m 1.98 1.96m {vdd})

* code bits through pin resistance, high at the supply: code 4 (t2), then 8 (t3), then 12 (t3, t2)
bb2 b2 0 v = v(vdd) * (1 - max(0, min(1, (time - t48) / 10n)) + max(0, min(1, (time - 1.95m) / 10n)))
bb3 b3 0 v = v(vdd) * max(0, min(1, (time - t48) / 10n))
rt0 t0 0 10k
rt1 t1 0 10k
rt2 b2 t2 10k
rt3 b3 t3 10k

.save v(ph) v(vdd)

.control
set num_threads=1
tran 100n $&tstop 0 200n
* window ends, in the order of the codes and supplies above; code 4's only where it runs
let ends = vector(5)
let ends[0] = t48
let ends[1] = t8end
let ends[2] = 1.6m
let ends[3] = 1.95m
let ends[4] = 2.4m
let f = vector(5)
let k = 0
while k < 5
  let tend = ends[k]
  if tend > 0
    if tend <= tstop
      meas tran phase find v(ph) at=$&tend
      let first = floor(phase) - 10
      let last = floor(phase)
      meas tran ta when v(ph)=$&first
      meas tran tb when v(ph)=$&last
      let f[k] = 10 / (tb - ta) / 1e3
    end
  end
  let k = k + 1
end
let fit_f8_khz = f[1]
print fit_f8_khz
if tstop > 2.3m
  let fit_f4_khz = f[0]
  let fit_f8lo_khz = f[2]
  let fit_f8hi_khz = f[3]
  let fit_f12_khz = f[4]
  print fit_f4_khz fit_f8lo_khz fit_f8hi_khz fit_f12_khz
end
rusage all
.endc
.end
