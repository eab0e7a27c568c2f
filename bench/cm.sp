* Bohlin common mode: output change when both inputs go from 20 to 40 uA

.include harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
icm sense common dc 0
vcommon common inp 0
fcommon sense inn vcommon 1

.control
set num_threads=1
save i(vmeas)
dc icm 0 20u 20u
let iout = i(vmeas)
let dout_ua = abs(iout[1] - iout[0])*1e6
print dout_ua
.endc

.end
