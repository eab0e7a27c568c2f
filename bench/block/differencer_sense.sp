* Sense differencer block testbench

.param vzhold=1.1
.param icm=20u

* Power the cell and bias it from 10 uA
vdd vdd 0 {vdd}
vcell vdd vddcell 0
ibias vdd vbn 10u
rbias vdd vbn 10meg
xbias vbn vbn vbnc vbp vbpc vbnm vbpm vbpx vcg vcg2 vdd 0 bias

* Feed both inputs from sense-FET models, with ammeters at the pins
vsense sense 0 5
isp sense sp {icm} ac 1
rsp sense sp 1meg
csp sense sp 1p
vpin sp p 0
isn sense sn {icm}
rsn sense sn 1meg
csn sense sn 1p
vnin sn n 0

* Hold z and read Iz out of the pin
vz z 0 {vzhold}
xdut p n z vbn vbnc vbp vbpc vcg vddcell 0 differencer_sense

* Drive a second copy on n, so both path responses come from one AC run
isp2 sense sp2 {icm}
rsp2 sense sp2 1meg
csp2 sense sp2 1p
isn2 sense sn2 {icm} ac 1
rsn2 sense sn2 1meg
csn2 sense sn2 1p
vz2 z2 0 {vzhold}
xdut2 sp2 sn2 z2 vbn vbnc vbp vbpc vcg vdd 0 differencer_sense

.control
set num_threads=1
set noaskquit

* Take the operating point at zero input
op
let iz0 = 1e6 * i(vz)
let isupply = 1e6 * i(vcell)
let vp = v(p)
let vn = v(n)
let vcg = v(vcg)
let vmirror = v(xdut.mirror)
echo iz0_ua = $&iz0
echo supply_ua = $&isupply
echo vp = $&vp
echo vn = $&vn
echo vcg = $&vcg
echo vmirror = $&vmirror
set iz0_value = "$&iz0"

* Step p by +-10 uA for its gain and input resistance
dc isp 10u 30u 20u
let alpha_p = (i(vz)[1] - i(vz)[0]) / (i(vpin)[1] - i(vpin)[0])
let alpha_p_source = (i(vz)[1] - i(vz)[0]) / 20u
let rin_p = (v(p)[1] - v(p)[0]) / (i(vpin)[1] - i(vpin)[0])
echo alpha_p = $&alpha_p
echo alpha_p_source = $&alpha_p_source
echo rin_p = $&rin_p

* Step n the same way
dc isn 10u 30u 20u
let alpha_n = -(i(vz)[1] - i(vz)[0]) / (i(vnin)[1] - i(vnin)[0])
let alpha_n_source = -(i(vz)[1] - i(vz)[0]) / 20u
let rin_n = (v(n)[1] - v(n)[0]) / (i(vnin)[1] - i(vnin)[0])
echo alpha_n = $&alpha_n
echo alpha_n_source = $&alpha_n_source
echo rin_n = $&rin_n

* Sweep z across its window for the output resistance
dc vz 0.85 1.25 0.4
let rout = 0.4 / (i(vz)[0] - i(vz)[1])
echo rout = $&rout

* Raise both inputs from 20 to 40 uA
alter isp dc = 40u
alter isn dc = 40u
op
let cm_change_ua = 1e6 * i(vz) - $iz0_value
echo cm_change_ua = $&cm_change_ua
alter isp dc = 20u
alter isn dc = 20u

* Compare the two path responses for the mirror pole
ac dec 40 100k 1g
let hp = i(vz)
let hn = -i(vz2)
let hp_db = db(hp)
let hn_db = db(hn)
let ratio_db = db(hn / hp)
let ratio_phase = 180 / pi * cph(hn / hp)
meas ac f3db_p when hp_db = -3.0103 fall = 1
meas ac f3db_n when hn_db = -3.0103 fall = 1
meas ac f_mirror when ratio_phase = -45 fall = 1
meas ac ratio_2meg_db find ratio_db at = 2e6
meas ac ratio_2meg_deg find ratio_phase at = 2e6
print f3db_p f3db_n f_mirror ratio_2meg_db ratio_2meg_deg

* Print headroom at full swing and both ends of the z window
foreach zlevel 850 1250
  foreach swing 1 -1
    alter vz dc = {$zlevel}m
    let source_p = 20u + $swing * 10u
    let source_n = 20u - $swing * 10u
    alter isp dc = $&source_p
    alter isn dc = $&source_n
    set side = plus
    if ( $swing < 0 )
      set side = minus
    end
    op
    foreach dev mp1 mp2 mp3 mp4 mp5 mp6
      let margin = @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      let current = 1e6 * @m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5[id]
      echo "margin_{$dev}_z{$zlevel}_{$side} = $&margin"
      echo "id_{$dev}_z{$zlevel}_{$side}_ua = $&current"
    end
    foreach dev mn1 mn2 mn3 mn4
      let margin = @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      let current = 1e6 * @m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5[id]
      echo "margin_{$dev}_z{$zlevel}_{$side} = $&margin"
      echo "id_{$dev}_z{$zlevel}_{$side}_ua = $&current"
    end
  end
end
.endc
.end
