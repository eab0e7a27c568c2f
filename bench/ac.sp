* Bohlin AC: transfer from differential sense current to output current

.include harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u ac 0.5
in sense inn dc 20u ac 0.5 180

.control
set num_threads=1
save i(vmeas)
ac dec 40 1k 100meg
let gain = mag(i(vmeas))
meas ac low find gain at=1k
let cut = low/sqrt(2)
meas ac f3db when gain=cut fall=last
meas ac top max gain
let f3db_mhz = f3db/1e6
let peak_db = 20*log10(top/low)
let dc_gain_ac = low
print f3db_mhz peak_db dc_gain_ac
.endc

.end
