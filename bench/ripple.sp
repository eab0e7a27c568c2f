* Bohlin ripple: shift of the mean output under a full-scale 2 MHz sine

.include harness.spice

* zero input up to 5 us, then 20 uA peak differential at 2 MHz on the 20 uA common mode
vdd vdd 0 {vdd}
ip sense inp sin(20u 10u 2meg 5u)
in sense inn sin(20u -10u 2meg 5u)

.tran 2n 14u

.control
set num_threads=1
save i(vmeas)
run

* mean output at zero input, and over eight whole periods after 5 us of settling
let zero_a = 1
let sine_a = 1
meas tran zero_a avg i(vmeas) from=3u to=5u
meas tran sine_a avg i(vmeas) from=10u to=14u

* A failed measure keeps the 1 A set above, so spoil the figure rather than pass a stale one.
if zero_a ge 1 or sine_a ge 1
  echo "ripple: a mean could not be measured"
  let ripple_mean_ua = 1e3
else
  let ripple_mean_ua = 1e6*(sine_a - zero_a)
end
print ripple_mean_ua
.endc

.end
