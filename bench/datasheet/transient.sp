* Bohlin datasheet step: start-up, then the full-scale step as a waveform

.include ../harness.spice

* supply ramp; 20 uA differential step at 30 us
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp pwl(0 20u 30u 20u 30.02u 30u)
in sense inn pwl(0 20u 30u 20u 30.02u 10u)

.tran 10n 40u 25u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
run

* waveform from 25 us
let iout_ua = 1e6*i(vmeas)
wrdata transient.txt iout_ua

* levels before and well after the step
meas tran before avg iout_ua from=28u to=30u
meas tran after avg iout_ua from=38u to=40u
meas tran peak max iout_ua from=30u to=40u
let overshoot_pct = 100*(peak-after)/(after-before)
print before after overshoot_pct
.endc

.end
