* Bohlin supply power after start-up

.include harness.spice

vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp dc 20u
in sense inn dc 20u

.tran 10n 30u


.control
set num_threads=1
save i(vdd) vdd
run
meas tran supply_a avg i(vdd) from=25u to=30u
meas tran supply_v avg v(vdd) from=25u to=30u
let power_mw = -1e3*supply_a*supply_v
print power_mw
.endc

.end
