* Bohlin offset: settled output at 20 uA common mode, over this sample's own gain

.include harness.spice

* 2 us supply ramp, then zero, +10 and -10 uA differential
vdd vdd 0 pwl(0 0 2u {vdd})
ip sense inp pwl(0 20u 27u 20u 27.02u 25u 32u 25u 32.02u 15u)
in sense inn pwl(0 20u 27u 20u 27.02u 15u 32u 15u 32.02u 25u)

* Steps of up to 50 ns: the windows read settled levels, and 10 ns steps moved no sample's
* figure in its sixth digit while taking three times as long.
.tran 50n 37u

.control
set num_threads=1

* solve the first operating point by Newton iteration: the supply starts at 0 V, where the
* configuration's transient operating point would spend 50 us finding the same state
optran 1 1 1 100n 50u 0
save i(vmeas) xdut.z1 xdut.z2 xdut.vrq vret ready vdd
run

* output at zero input and this sample's gain
meas tran zero avg i(vmeas) from=25u to=27u
meas tran plus avg i(vmeas) from=30u to=32u
meas tran minus avg i(vmeas) from=35u to=37u
let gain = (plus-minus)/20u
let ios_ua = 1e6*zero/gain

* The zero-input window must start 2 us or more after ready's last rise, since the output is
* blanked and then released before it. A sample that is not ready by then gets no gain, which
* fails its gain row rather than lending the spread a blanked output.
let margin = v(ready) - 0.5*v(vdd)
let t_ready = -1
meas tran t_ready when margin=0 rise=last
if t_ready lt 0 or t_ready gt 23u
  echo "offset: ready did not rise by 23 us"
  let gain = 0
  let ios_ua = 1e3
else
  let ready_us = 1e6*t_ready
  print ready_us
end

* operating window of the loop at zero input
meas tran z1_v avg v(xdut.z1) from=25u to=27u
meas tran z2_v avg v(xdut.z2) from=25u to=27u
meas tran vrq_v avg v(xdut.vrq) from=25u to=27u
meas tran vret_v avg v(vret) from=25u to=27u
print gain ios_ua
.endc

.end
