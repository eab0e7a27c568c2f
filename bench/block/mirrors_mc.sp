* Quad and mirrors offset, one mismatch sample

.param vref=1.1
.param vxphold=2.1
.param vxnhold=1.1

* Power the cells and bias them from 10 uA
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Drive the reference gate, and z through its source resistance
vrq inm 0 {vref}
vz zsource 0 {vref}
rz zsource inp 10k

xquad inp inm da db vbp vdd 0 quad
xmirrors da db xp xp xn xp vdd 0 vbnm vbpx vdd 0 mirrors

* Hold the outputs at their filter levels and read each pin's current
vxp xp 0 {vxphold}
vxn xn 0 {vxnhold}

.control
set num_threads=1

* Read the output currents at v = 0
op
let ixp = i(vxp)
let ixn = i(vxn)
let isum = ixp + ixn
let vdiff = v(da) - v(db)
print ixp ixn isum vdiff
.endc
.end
