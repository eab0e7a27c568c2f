* Bohlin core: gm, excess phase and xp-xn lag of one quad and its mirrors

.include $ROOT/build/netlist/bias.spice

* supply and bias from the bench current
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* reference gate held, z driven through a source resistance
vrq inm 0 1.1
vz zsource 0 1.1 ac 1
rz zsource inp 10k

xquad inp inm da db vbp vdd 0 quad
xmirrors da db xp xp xn xp vdd 0 vbnm vbpx vdd 0 mirrors

* outputs held at their levels in the filter (xp at CDTA1's xp1), current read out of each
vxp xp 0 2.1
vxn xn 0 1.1

.control
set num_threads=1
save inp inm i(vxp) i(vxn)

* output currents at zero input
op
let zero_xp_na = 1e9 * i(vxp)
let zero_xn_na = 1e9 * i(vxn)
let zero_na = max(abs(zero_xp_na), abs(zero_xn_na))
print zero_xp_na zero_xn_na zero_na

ac dec 40 1k 100meg

* transconductance from z to each output
let v = v(inp) - v(inm)
let gmxp = i(vxp) / v
let gmxn = i(vxn) / v
let phasexp = 180 / pi * cph(gmxp)
let phasexn = 180 / pi * cph(gmxn)
let gmxpmag = mag(gmxp)
meas ac gm find gmxpmag at=1k
meas ac phasexp_dc find phasexp at=1k
meas ac phasexn_dc find phasexn at=1k
meas ac phasexp_2m find phasexp at=2meg
meas ac phasexn_2m find phasexn at=2meg

* lag at 2 MHz against the phase at 1 kHz
let excess_xp_deg = phasexp_dc - phasexp_2m
let excess_xn_deg = phasexn_dc - phasexn_2m
let excess_deg = max(excess_xp_deg, excess_xn_deg)
let lag_diff_deg = abs(excess_xp_deg - excess_xn_deg)
let gm_us = 1e6 * gm
print gm_us excess_xp_deg excess_xn_deg excess_deg lag_diff_deg
.endc

.end
