* Bohlin start-up on a 100 us supply ramp under mismatch

.include harness.spice

* supply ramp; both sense currents flow from t = 0, 20 uA apart
vdd vdd 0 pwl(0 0 100u {vdd})
ip sense inp pwl(0 0 20n 30u)
in sense inn pwl(0 0 20n 10u)

* Only the time at which ready rises is read, so the integrator sets the step. A 10 ns step takes
* four times as long and moves that time by under 0.1 us.
.tran 100n 130u

.control
set num_threads=1
save ready vdd
run

* time of ready's last rise through half the supply
let margin = v(ready) - 0.5*v(vdd)
let t_ready = -1
meas tran t_ready when margin=0 rise=last
let last = length(margin) - 1

* mark a sample whose ready never rose, or fell again
if t_ready lt 0 or margin[last] lt 0
  echo "ramp_slow_mismatch: ready is low at the end"
  let ready_us = 1e3
else
  let ready_us = 1e6*t_ready
end
print ready_us
.endc

.end
