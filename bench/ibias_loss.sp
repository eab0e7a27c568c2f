* Bohlin with ibias lost for 5 us

.include enable_parts.spice
vsense sense 0 5

* reference through its impedance, and ibias lost from 40 us to 45 us with 20 ns edges
vref reference 0 1.1
rref reference vrefin 10k
ibias vdd ibias pwl(0 10u 40u 10u 40.02u 0 45u 0 45.02u 10u)
rbias vdd ibias 10meg

* en tied high, supply up; both sense currents flow from t = 0
.param idiff=0
vdd vdd 0 {vdd}
vdrive drive 0 {vdd}
ip sense inp pwl(0 0 20n {20u+idiff/2})
in sense inn pwl(0 0 20n {20u-idiff/2})

.tran 10n 80u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) ready vdd

foreach difference 0 10u 20u
  alterparam idiff=$difference
  reset
  run

  * ready's fall after the loss and its rise after the return; the blanked output is taken
  * from 100 ns after ready falls until it rises, and the peak over the whole run from the loss on
  let io = 1e6*i(vmeas)
  wrdata ready_{$difference}.txt io ready vdd
  let margin = v(ready) - 0.5*v(vdd)
  let t_fall = -1
  let t_back = -1
  meas tran t_fall when margin=0 fall=last from=30u to=50u
  meas tran t_back when margin=0 rise=last from=40u to=80u
  let last = length(margin) - 1

  * fail the figures when ready did not fall, or did not rise again
  if t_fall lt 0 or t_back lt 0 or margin[last] lt 0
    echo "ibias_loss: ready did not fall and rise again with $difference of differential input"
    let ready_fall_us = 1e3
    let blank_peak_ua = 1e3
    let peak_ua = 1e3
  else
    let ready_fall_us = 1e6*(t_fall - 40u)
    let blank_peak_ua = vecmax(abs(io)*(time gt (t_fall + 100n))*(time lt t_back))
    let peak_ua = vecmax(abs(io)*(time gt 40u))
  end
  print ready_fall_us blank_peak_ua

  * the peak is judged at 0 and 10 uA, below the 20 uA full scale that it is held to
  if $difference lt 15u
    print peak_ua
  end
end
.endc

.end
