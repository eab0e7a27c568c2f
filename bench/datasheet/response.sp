* Bohlin datasheet AC: Iout/Iin from 1 kHz to 100 MHz

.include ../harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u ac 0.5
in sense inn dc 20u ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
ac dec 40 1k 100meg

* curve for the datasheet; the drive is 1 A differential, so i(vmeas) is Iout/Iin
let gain_db = db(i(vmeas))
let phase_deg = 180/pi*cph(i(vmeas))
wrdata response.txt gain_db phase_deg

* figures as the ac bench reads them
let gain = mag(i(vmeas))
meas ac low find gain at=1k
let cut = low/sqrt(2)
meas ac f3db when gain=cut fall=last
meas ac top max gain
let f3db_mhz = f3db/1e6
let peak_db = 20*log10(top/low)
print f3db_mhz peak_db
.endc

.end
