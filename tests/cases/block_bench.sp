* Block bench case
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=3.3
.option seed=1
.include cell.spice
.end
