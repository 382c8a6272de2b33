* olotail leading-edge time walk
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
idet wire 0 pwl(0 0 1000n 0 1000.1n 1e-05 1001n 1e-05 1001.1n 0 2000n 0 2000.1n 0.0003 2001n 0.0003 2001.1n 0)
* static pins through 1 kohm, threshold code 14 for 5 fC
ven enable 0 {vdd}
ren enable en 1k
vtp tpin 0 0
rtp tpin tp 1k
rinj inj_en 0 1k
rthr4 thr4 0 1k
rthr3 thr3 vdd 1k
rthr2 thr2 vdd 1k
rthr1 thr1 vdd 1k
rthr0 thr0 0 1k

xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 olotail_channel

* pad, bond wire and receiver on each output, next gate on hit
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f


.control
save v(hit) v(vdd)
tran 0.2n 2.6u 0 0.2n
let half_supply = mean(v(vdd)) / 2
meas tran hit_small when v(hit)=$&half_supply rise=1 from=1000n
meas tran hit_large when v(hit)=$&half_supply rise=1 from=2000n
let walk_ns = ((hit_small - 1000n) - (hit_large - 2000n)) * 1e9
let delay_large_ns = (hit_large - 2000n) * 1e9
print walk_ns delay_large_ns

.endc
.end
