* Bohlin model: one sine record of the filter on two model CDTAs

.include $ROOT/bench/parts.spice
.include cdta_cards.spice
.include model_filter.spice

xdut inp inn iout vret vrefin ibias vdd 0 bohlin_model

* sense-FET models on both inputs
vsense sense 0 5
xsensep sense inp sense_impedance
xsensen sense inn sense_impedance

* ammeter at the pin, then the load
vmeas iout load 0
xload load vret output_load

xsources vdd vrefin ibias bench_sources
vdd vdd 0 {vdd}

* 20 uA on each input, with half the differential peak on each side
ip sense inp sin(20u {half_peak} {frequency})
in sense inn sin(20u -{half_peak} {frequency})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas)
tran {step} {stop}
linearize i(vmeas)
wrdata {record} i(vmeas)
.endc

.end
