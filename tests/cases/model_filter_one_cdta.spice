* Bohlin filter with one CDTA only
.subckt bohlin inp inn iout vret vrefin ibias vdd vss
xbias ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss bias
xcdta1 inp inn z1 xp1 z1 vrq ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss cdta_sense
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1
.ends bohlin
