* Bohlin THD: 20 uA peak at 100 kHz

.include harness.spice

* supply ramp; the sine starts once the filter has settled
vdd vdd 0 pwl(0 0 10u {vdd})
ip sense inp sin(20u 10u 100k 20u)
in sense inn sin(20u -10u 100k 20u)

.tran 5n 50u 30u

.control
set num_threads=1
save i(vmeas)
run
linearize i(vmeas)
let omega = 2*pi*100k
let signal = i(vmeas) - mean(i(vmeas))
let phase = omega*(time - 30u)
let fundamental = sqrt(mean(signal*sin(phase))^2 + mean(signal*cos(phase))^2)
let harmonics = 0
let order = 2
while order <= 9
  let harmonics = harmonics + mean(signal*sin(order*phase))^2 + mean(signal*cos(order*phase))^2
  let order = order + 1
end
let thd_db = 10*log10(harmonics)-20*log10(fundamental)
let peak_ua = 2e6*fundamental
print thd_db peak_ua
.endc

.end
