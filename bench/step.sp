* Bohlin step: start-up from a supply ramp, then a full-scale step

.include harness.spice

* supply ramp; sense currents held at 20 uA from t = 0
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp pwl(0 20u 30u 20u 30.02u 30u)
in sense inn pwl(0 20u 30u 20u 30.02u 10u)

.tran 10n 35u


.control
set num_threads=1
save i(vmeas)
run

* output before the step, and its extremes 1.5 to 5 us after it
meas tran before avg i(vmeas) from=28u to=30u
meas tran highest max i(vmeas) from=31.5u to=35u
meas tran lowest min i(vmeas) from=31.5u to=35u
meas tran peak max i(vmeas) from=30u to=35u
let err_pct = 100*max(abs(highest-before-20u), abs(lowest-before-20u))/20u
let overshoot_pct = 100*(peak-before-20u)/20u
let iout_before_ua = before*1e6
print err_pct overshoot_pct iout_before_ua
.endc

.end
