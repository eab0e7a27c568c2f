* Bohlin filter with a block that has no model
.subckt bohlin inp inn iout vret vrefin ibias vdd vss
xbias ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss bias
xcdta1 inp inn z1 xp1 z1 vrq ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss cdta_sense
xcdta2 xp1 open2 z2 iout z1 vrq ibias vbnc vbp vbpc vbnm vbpm vcg vdd vss cdta_loop
xtrim z1 vss trim_dac
.ends bohlin
