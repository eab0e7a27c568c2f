* Bohlin current-mode low-pass filter

.include cdta.spice

.subckt bohlin inp inn iout vret vrefin ibias vdd vss

* bias from the one bench current; ibias is the nfet source gate line
xbias ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss bias

* two CDTAs; both feedback outputs return to z1
xcdta1 inp inn z1 xp1 z1 vrq ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss cdta_sense
xcdta2 xp1 open2 z2 iout z1 vrq ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss cdta_loop

* integrating capacitors; C2 is two units of C1 so that C1/C2 sets Q
* 57 um units put f3db near 2.1 MHz, above f0, with the mirrors' excess phase
xc1 z1 vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 mf=1
xc2a z2 vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 mf=1
xc2b z2 vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 mf=1

* followers: A returns the output load, B holds the quads' reference gates
xfollowera vrefin vret vret ibias vbnc vbp vbpc vdd vss follower
xfollowerb vrefin vrq vrq ibias vbnc vbp vbpc vdd vss follower

.ends bohlin
