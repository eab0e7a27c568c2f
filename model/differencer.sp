* Bohlin model: differencer small-signal parameters

* supply and bias from the bench current
vdd vdd 0 {vdd}
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* sense differencer at 20 uA on each input, with ammeters at the pins
vsense sense 0 5
isp sense sp dc 20u ac 0
vpin1 sp p1 0
isn sense sn dc 20u ac 0
vnin1 sn n1 0
vz1 z1 0 1.1 ac 0
xsense p1 n1 z1 vbn vbnc vbp vbpc vcg vdd 0 differencer_sense

* loop differencer with p at rest and n open, as in the filter
ilp sense lp dc 0 ac 0
vpin2 lp p2 0
vz2 z2 0 1.1 ac 0
xloop p2 open2 z2 vbn vbnc vbp vbpc vcg2 vdd 0 differencer_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 n1 p2 i(vpin1) i(vnin1) i(vpin2) i(vz1) i(vz2)

* read the pin levels at rest
op
let vp1 = v(p1)
let vn1 = v(n1)
let vp2 = v(p2)
echo "level_p1 = $&vp1"
echo "level_n1 = $&vn1"
echo "level_p2 = $&vp2"

* drive each input in turn, then each z, and write the responses
alter isp ac = 1
alter ilp ac = 1
ac dec 20 1k 100meg
wrdata differencer_p.txt v(p1) i(vpin1) i(vz1) v(p2) i(vpin2) i(vz2)

alter isp ac = 0
alter ilp ac = 0
alter isn ac = 1
ac dec 20 1k 100meg
wrdata differencer_n.txt v(n1) i(vnin1) i(vz1)

alter isn ac = 0
alter vz1 ac = 1
alter vz2 ac = 1
ac dec 20 1k 100meg
wrdata differencer_z.txt i(vz1) i(vz2)
.endc

.end
