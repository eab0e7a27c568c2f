* Bohlin CDTA

* sense-side CDTA: differencer for the sense inputs
.subckt cdta_sense p n z xp xn ref vbn vbnc vbp vbpc vbnm vbpm vcg vdd vss
xdifferencer p n z vbn vbnc vbp vbpc vcg vdd vss differencer_sense
xquad z ref da db vbp vdd vss quad
* xp copy always on
xmirrors da db xp xp xn xp vdd vss vbnm vbpm vdd vss mirrors
.ends cdta_sense

* loop-side CDTA: differencer biased for the swing of xp1
.subckt cdta_loop p n z xp xn ref dump run steer vbn vbnc vbp vbpc vbnm vbpm vcg vdd vss
xdifferencer p n z vbn vbnc vbp vbpc vcg vdd vss differencer_loop
xquad z ref da db vbp vdd vss quad
xmirrors da db xp xpi xn dump run steer vbnm vbpm vdd vss mirrors
.ends cdta_loop
