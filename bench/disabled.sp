* Bohlin disabled: supply current at its own vdd pin with no sense current

.include enable_parts.spice
xsources vdd vrefin ibias bench_sources

* sense FETs off with their supply, en held low, supply ramped from 0
vsense sense 0 0
vdd vdd 0 pwl(0 0 10u {vdd})
vdrive drive 0 0
.tran 10n 40u

.control
set num_threads=1
save i(vpin) i(vmeas) ibias vdd rbias#branch
run

* currents and the ibias pin once settled
meas tran pin_a avg i(vpin) from=35u to=40u
meas tran out_a avg i(vmeas) from=35u to=40u
meas tran ibias_v avg v(ibias) from=35u to=40u
meas tran supply_v avg v(vdd) from=35u to=40u

* current into the pin, and the ibias pin's room to either rail
let supply_ua = 1e6*abs(pin_a)
let iout_ua = 1e6*out_a
let ibias_inside_v = min(ibias_v, supply_v - ibias_v)
print supply_ua iout_ua ibias_inside_v
.endc

.end
