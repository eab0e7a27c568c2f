* Bohlin filter in its bench

.include parts.spice
.include ../spice/bohlin.spice

xdut inp inn iout vret vrefin ibias en ready vdd 0 bohlin

* en tied high, ready read by a logic input
ren vdd en 10k
xready ready logic_input

* sense-FET models on both inputs
vsense sense 0 5
xsensep sense inp sense_impedance
xsensen sense inn sense_impedance

* ammeter at the pin, then the load
vmeas iout load 0
xload load vret output_load

xsources vdd vrefin ibias bench_sources
