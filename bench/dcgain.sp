* Bohlin DC gain: output at +10 and -10 uA differential, 20 uA common mode

.include harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
idiff inn inp dc 0

.control
set num_threads=1
save i(vmeas) vret

* idiff moves both inputs, so 5 uA is 10 uA differential
dc idiff -10u 10u 5u
let iout = i(vmeas)
let gain = (iout[3] - iout[1])/20u

* shift of the load return at full-scale output current
let shift = vret - vret[2]
let vret_shift_mv = 1e3*max(abs(shift[0]), abs(shift[4]))
print gain vret_shift_mv
.endc

.end
