* Sense differencer offset, one mismatch sample

* Power the cell and bias it from 10 uA
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Feed both inputs from sense-FET models
vsense sense 0 5
isp sense p 20u
rsp sense p 1meg
csp sense p 1p
isn sense n 20u
rsn sense n 1meg
csn sense n 1p

* Hold z at the centre of its window
vz z 0 1.1
xdut p n z vbn vbnc vbp vbpc vcg vdd 0 differencer_sense

.control
set num_threads=1

* Refer the zero-input Iz through the p path gain
dc isp 10u 30u 10u
let iz = i(vz)
let gain = (iz[2] - iz[0]) / 20u
let offset_ua = 1e6 * iz[1] / gain
echo gain = $&gain
echo offset_ua = $&offset_ua
if ( gain < 0.9 | gain > 1.1 )
  echo error: gain out of range
end
.endc
.end
