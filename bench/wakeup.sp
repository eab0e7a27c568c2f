* Bohlin wake-up from en with the supply up

.include enable_parts.spice
xsources vdd vrefin ibias bench_sources
vsense sense 0 5

* en rises at 5 us; both sense currents flow from t = 0
.param idiff=0
vdd vdd 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.02u {vdd})
ip sense inp pwl(0 0 20n {20u+idiff/2})
in sense inn pwl(0 0 20n {20u-idiff/2})

.tran 10n 40u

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
  meas tran final avg io from=38u to=40u
  let last = length(margin) - 1

  * fail the figures when ready never rose or fell again
  if t_ready lt 0 or margin[last] lt 0
    echo "wakeup: ready is low at the end with $difference of differential input"
    let wake_us = 1e3
    let blank_peak_ua = 1e3
    let settle_error_ua = 1e3
  else
    let wake_us = 1e6*(t_ready - 5u)
    let blank_peak_ua = vecmax(abs(io)*(time lt t_ready))
    let settle_error_ua = vecmax(abs(io - final)*(time gt (t_ready + 1u)))
  end
  print wake_us blank_peak_ua settle_error_ua
end
.endc

.end
