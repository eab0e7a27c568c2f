* Bohlin start-up on a 100 us supply ramp with en tied high

.include harness.spice

* supply ramp; both sense currents flow from t = 0
.param idiff=0
vdd vdd 0 pwl(0 0 100u {vdd})
ip sense inp pwl(0 0 20n {20u+idiff/2})
in sense inn pwl(0 0 20n {20u-idiff/2})

.tran 10n 140u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) ready vdd

foreach difference 0 10u 20u
  alterparam idiff=$difference
  reset
  run

  * time of ready's last rise through half the supply
  let io = 1e6*i(vmeas)
  wrdata ready_{$difference}.txt io ready vdd
  let margin = v(ready) - 0.5*v(vdd)
  let t_ready = -1
  meas tran t_ready when margin=0 rise=last
  meas tran final avg io from=136u to=140u
  let last = length(margin) - 1

  * fail the figures when ready never rose or fell again
  if t_ready lt 0 or margin[last] lt 0
    echo "ramp_slow: ready is low at the end with $difference of differential input"
    let blank_peak_ua = 1e3
    let settle_error_ua = 1e3
  else
    let ready_us = 1e6*t_ready
    let blank_peak_ua = vecmax(abs(io)*(time lt t_ready))
    let settle_error_ua = vecmax(abs(io - final)*(time gt (t_ready + 1u)))
    print ready_us
  end
  print blank_peak_ua settle_error_ua
end
.endc

.end
