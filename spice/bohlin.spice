* Bohlin current-mode low-pass filter

.include cdta.spice

.subckt bohlin inp inn iout vret vrefin ibias en ready vdd vss

* bias from the one bench current; the reference diode stays on ibias in every mode
xbias ibias vbn vbncd vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd vss bias

* enable and ready
* vbn and vbnc reach the blocks through the enable's switches. While ready is low the enable
* steers CDTA2's xp copy into vret once the bias is up, so the copy runs on and returns cleanly.
xenable en ready ibias vbn vbncd vbnc vbp vbpc vbpm vbpx vcg2 release steer vbncf vbpcf vrefin vret vrq z1 vdd vss enable

* two CDTAs; both feedback outputs return to z1
* CDTA1's whole flip runs on vbpx and CDTA2's input on vcg2, the two lines set for the xp1 node.
* Both halves of CDTA1's flip carry the full AC current at 1 to 2 MHz, so they share one line.
xcdta1 inp inn z1 xp1 z1 vrq vbn vbnc vbp vbpc vbnm vbpx vcg vdd vss cdta_sense
xcdta2 xp1 open2 z2 iout z1 vrq vret release steer vbn vbnc vbp vbpc vbnm vbpm vcg2 vdd vss cdta_loop

* integrating capacitors, two 35 um units on z1 and seven on z2
* C1/C2 = 2/7 sits below 1/2 so that the mirrors' excess phase lifts Q back to about 0.7
* rather than above it. The unit size centres f3db over the crossings.
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2a z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2b z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2c z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2d z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2e z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2f z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
xc2g z2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1

* followers: A returns the output load, B holds the quads' reference gates
xfollowera vrefin vret vret vbn vbncf vbp vbpcf vbpc vdd vss follower
xfollowerb vrefin vrq vrq vbn vbncf vbp vbpcf vbpc vdd vss follower

.ends bohlin
