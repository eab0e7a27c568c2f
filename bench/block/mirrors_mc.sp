* Quad and mirrors offset, one mismatch sample

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vsupply=3.3
.option seed=1
.param vref=1.1
.param vxphold=1.7
.param vxnhold=1.1

.include ../../build/netlist/bias.spice
.include ../../build/netlist/quad.spice
.include ../../build/netlist/mirrors.spice

* supplies and bias
vdd vdd 0 {vsupply}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbnc vbp vbpc vbnm vbpm vcg vdd 0 bias

* reference gate and z node through its source resistance
vrq inm 0 {vref}
vz zsource 0 {vref}
rz zsource inp 10k

xquad inp inm da db vbp vdd 0 quad
xmirrors da db xp xn vbnm vbpm vdd 0 mirrors

* outputs held at their filter levels, current read out of each pin
vxp xp 0 {vxphold}
vxn xn 0 {vxnhold}

.control
set num_threads=1

* output currents at v = 0
op
let ixp = i(vxp)
let ixn = i(vxn)
let isum = ixp + ixn
let vdiff = v(da) - v(db)
print ixp ixn isum vdiff
echo "sample: ixp $&ixp ixn $&ixn isum $&isum"
.endc

.end
