* Bohlin model: quad and mirrors parameters

* supply, and a bias cell for each copy
vdd vdd 0 {vdd}
ibias1 vdd vbn1 10u
rbias1 vdd vbn1 10meg
xbias1 vbn1 vbn1 vbnc1 vbp1 vbpc1 vbnm1 vbpm1 vbpx1 vcg1 vcgloop1 vdd 0 bias
ibias2 vdd vbn2 10u
rbias2 vdd vbn2 10meg
xbias2 vbn2 vbn2 vbnc2 vbp2 vbpc2 vbnm2 vbpm2 vbpx2 vcg2 vcgloop2 vdd 0 bias

* CDTA1's core: xp held at CDTA2's input level, xn at z1
vrq1 inm1 0 1.1
vzin1 inp1 0 1.1 ac 0
xquad1 inp1 inm1 da1 db1 vbp1 vdd 0 quad
xmirrors1 da1 db1 xp1 xp1 xn1 xp1 vdd 0 vbnm1 vbpx1 vdd 0 mirrors
vxp1 xp1 0 {xp1_level} ac 0
vxn1 xn1 0 1.1 ac 0

* CDTA2's core: xp held at vret, xn at z1
vrq2 inm2 0 1.1
vzin2 inp2 0 1.1 ac 0
xquad2 inp2 inm2 da2 db2 vbp2 vdd 0 quad
xmirrors2 da2 db2 xp2 xpi2 xn2 xp2 vdd 0 vbnm2 vbpm2 vdd 0 mirrors
vxp2 xp2 0 1.1 ac 0
vxn2 xn2 0 1.1 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vzin1) i(vzin2) i(vrq1) i(vrq2) i(vxp1) i(vxn1) i(vxp2) i(vxn2)

* transfer from z to both outputs, and the current into z
alter vzin1 ac = 1
alter vzin2 ac = 1
ac dec 40 1k 100meg
wrdata core_z.txt i(vzin1) i(vrq1) i(vxp1) i(vxn1) i(vzin2) i(vrq2) i(vxp2) i(vxn2)

* drive each output in turn for its resistance
alter vzin1 ac = 0
alter vzin2 ac = 0
alter vxp1 ac = 1
alter vxp2 ac = 1
ac dec 10 100 10meg
wrdata core_xp.txt i(vxp1) i(vxp2)
alter vxp1 ac = 0
alter vxp2 ac = 0
alter vxn1 ac = 1
alter vxn2 ac = 1
ac dec 10 100 10meg
wrdata core_xn.txt i(vxn1) i(vxn2)

* sweep z over +-0.25 V for gm and the cubic terms
dc vzin1 0.85 1.35 0.005
wrdata core_sweep1.txt i(vxp1) i(vxn1)
dc vzin2 0.85 1.35 0.005
wrdata core_sweep2.txt i(vxp2) i(vxn2)
.endc

.end
