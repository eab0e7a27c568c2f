* Bohlin offset: settled output at 20 uA common mode, over this sample's own gain

.include harness.spice

* supply ramp, then zero, +10 and -10 uA differential
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp pwl(0 20u 25u 20u 25.02u 25u 30u 25u 30.02u 15u)
in sense inn pwl(0 20u 25u 20u 25.02u 15u 30u 15u 30.02u 25u)

.tran 10n 35u



.control
set num_threads=1
save i(vmeas) xdut.z1 xdut.z2 xdut.vrq vret
run

* output at zero input and this sample's gain
meas tran zero avg i(vmeas) from=23u to=25u
meas tran plus avg i(vmeas) from=28u to=30u
meas tran minus avg i(vmeas) from=33u to=35u
let gain = (plus-minus)/20u
let ios_ua = 1e6*zero/gain

* operating window of the loop at zero input
meas tran z1_v avg v(xdut.z1) from=23u to=25u
meas tran z2_v avg v(xdut.z2) from=23u to=25u
meas tran vrq_v avg v(xdut.vrq) from=23u to=25u
meas tran vret_v avg v(vret) from=23u to=25u
print gain ios_ua
.endc

.end
