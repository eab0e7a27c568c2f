* Block bench case with no model section
.temp 27
.param vsupply=3.3
.end
