* Bohlin step: start-up from a supply ramp, then a full-scale step

.include harness.spice

* supply ramp; sense currents held at 20 uA from t = 0
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp pwl(0 20u 30u 20u 30.02u 30u)
in sense inn pwl(0 20u 30u 20u 30.02u 10u)

.tran 10n 35u


.control
set num_threads=1
save i(vmeas) ready vdd
run

* the step must come after ready has risen
let margin = v(ready) - 0.5*v(vdd)
let t_ready = 1
meas tran t_ready when margin=0 rise=last
meas tran ready_at find margin at=30u

* output before the step, and its extremes 1.5 to 5 us after it
meas tran before avg i(vmeas) from=28u to=30u
meas tran highest max i(vmeas) from=31.5u to=35u
meas tran lowest min i(vmeas) from=31.5u to=35u
meas tran peak max i(vmeas) from=30u to=35u
let err_pct = 100*max(abs(highest-before-20u), abs(lowest-before-20u))/20u
let overshoot_pct = 100*(peak-before-20u)/20u
let iout_before_ua = before*1e6
if t_ready gt 29u or ready_at lt 0
  echo "step: ready had not risen before the step"
  let err_pct = 1e3
end
let ready_us = 1e6*t_ready
print err_pct overshoot_pct iout_before_ua ready_us
.endc

.end
