* Bohlin DC gain: output at +10 and -10 uA differential, 20 uA common mode

.include harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
idiff inn inp dc 0

.control
set num_threads=1
save i(vmeas) vret vdd

* idiff moves both inputs, so 5 uA is 10 uA differential
dc idiff -10u 10u 5u
let iout = i(vmeas)
let gain = (iout[3] - iout[1])/20u

* output at zero input, referred to the input
let ios_nominal_ua = 1e6*iout[2]/gain

* shift of the load return at full-scale output current
let shift = vret - vret[2]
let vret_shift_mv = 1e3*max(abs(shift[0]), abs(shift[4]))
print gain ios_nominal_ua vret_shift_mv

* output per volt of supply at zero input, from 50 mV either side
alter idiff dc = 0
op
let vdd_now = v(vdd)
let level = vdd_now - 0.05
set vddlow = $&level
let level = vdd_now + 0.05
set vddhigh = $&level
alter vdd dc = $vddlow
op
let level = i(vmeas)
set ioutlow = $&level
alter vdd dc = $vddhigh
op
let psr_ua_per_v = 1e6*abs(i(vmeas) - $ioutlow)/0.1
print psr_ua_per_v
.endc

.end
