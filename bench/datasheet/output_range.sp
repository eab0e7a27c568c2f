* Bohlin datasheet output range: V(iout) - V(vret) across the standard load

.include ../harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
idiff inn inp dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) iout vret

* idiff moves both inputs, so 10 uA is 20 uA differential
dc idiff -10u 10u 1u
let iout_ua = 1e6*i(vmeas)
let vout_v = v(iout) - v(vret)
wrdata output_range.txt iout_ua vout_v
let vout_plus_v = vout_v[20]
let vout_minus_v = vout_v[0]
print vout_plus_v vout_minus_v
.endc

.end
