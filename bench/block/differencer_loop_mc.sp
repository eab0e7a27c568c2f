* Loop differencer offset, one mismatch sample

* Power the cell and bias it from 10 uA
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Feed p like a sense input and leave n open
vsense sense 0 5
isp sense sp 0
rsp sense sp 1meg
csp sense sp 1p
vpin sp p 0

* Hold z at the centre of its window
vz z 0 1.1
xdut p n z vbn vbnc vbp vbpc vcg2 vdd 0 differencer_loop

.control
set num_threads=1

* Refer Iz at zero pin current through the p path gain
dc isp -10u 10u 10u
let iz = i(vz)
let ipin = i(vpin)
let gain = (iz[2] - iz[0]) / (ipin[2] - ipin[0])
let offset_ua = 1e6 * (iz[1] / gain - ipin[1])
echo gain = $&gain
echo offset_ua = $&offset_ua
if ( gain < 0.9 | gain > 1.1 )
  echo error: gain out of range
end
.endc
.end
