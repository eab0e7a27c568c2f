* Bohlin datasheet compliance: output current against a forced V(iout) - V(vret)

.include ../harness.spice

* supply ramp; drive on idiff is half the differential input
.param drive=10u
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp dc 20u
in sense inn dc 20u
idiff inn inp dc {drive}

* Forcing across the load rather than in its place keeps the harness as it is. The load then
* takes its current from vforce, and vmeas still reads the output current alone.
* A DC sweep needs gmin stepping at every point and takes 7 minutes a side, so vforce is ramped
* instead. At 20 V/ms the 1% edges land within 6 mV of a DC sweep's at each corner.
vforce load vret pwl(0 0 25u 0 45u -1.0 185u 1.8)

.tran 10n 185u 45u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) iout vret

* +20 uA differential
run
let iout_ua = 1e6*i(vmeas)
let vout_v = v(iout) - v(vret)
wrdata compliance_plus.txt iout_ua vout_v
meas tran plus_at_zero_ua find iout_ua when vout_v=0
print plus_at_zero_ua

* -20 uA differential
alterparam drive=-10u
reset
run
let iout_ua = 1e6*i(vmeas)
let vout_v = v(iout) - v(vret)
wrdata compliance_minus.txt iout_ua vout_v
meas tran minus_at_zero_ua find iout_ua when vout_v=0
print minus_at_zero_ua
.endc

.end
