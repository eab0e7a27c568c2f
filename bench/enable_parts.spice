* Bohlin filter with en driven and an ammeter in its own vdd pin

.include parts.spice
.include ../spice/bohlin.spice

xdut inp inn iout vret vrefin ibias en ready vddpin 0 bohlin

* the IP's own supply pin, apart from the bench's ibias source
vpin vdd vddpin 0

* en from its driver through 1 kOhm, ready read by a logic input
ren drive en 1k
xready ready logic_input

* sense-FET models on both inputs, from the deck's own sense supply
xsensep sense inp sense_impedance
xsensen sense inn sense_impedance

* ammeter at the pin, then the load
vmeas iout load 0
xload load vret output_load
