* Bohlin filter in its bench

.include parts.spice
.include ../spice/bohlin.spice

xdut inp inn iout vret vrefin ibias vdd 0 bohlin

* sense-FET models on both inputs
vsense sense 0 5
xsensep sense inp sense_impedance
xsensen sense inn sense_impedance

* ammeter at the pin, then the load
vmeas iout load 0
xload load vret output_load

xsources vdd vrefin ibias bench_sources
