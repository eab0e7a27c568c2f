* Bohlin datasheet supply sensitivity: output current per volt on vdd

.include ../harness.spice

* 1 V AC on the supply, inputs quiet at 20 uA each
vdd vdd 0 dc {vdd} ac 1
ip sense inp dc 20u
in sense inn dc 20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
ac dec 40 1k 100meg

let supply_na = 1e9*mag(i(vmeas))
wrdata supply.txt supply_na
meas ac supply_1k_na find supply_na at=1k
meas ac supply_1m_na find supply_na at=1meg
print supply_1k_na supply_1m_na
.endc

.end
