* olotail channel function
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* 2, 8, 100, 2.5, 300 and 20 fC, then 1, 3 and 10 pC, each in 1 ns, 1 us apart; then overloads:
* 2 pC positive, two 20 pC 150 ns apart, and 10 pC positive with 2 us after it for a late firing
idet wire 0 pwl(0 0 1000n 0 1000.1n 2000n 1001n 2000n 1001.1n 0 2000n 0 2000.1n 8000n 2001n 8000n 2001.1n 0 3000n 0 3000.1n 0.0001 3001n 0.0001 3001.1n 0 4000n 0 4000.1n 2500n 4001n 2500n 4001.1n 0 5000n 0 5000.1n 0.0003 5001n 0.0003 5001.1n 0 6000n 0 6000.1n 20000n 6001n 20000n 6001.1n 0
+ 7000n 0 7000.1n 1m 7001n 1m 7001.1n 0 8000n 0 8000.1n 3m 8001n 3m 8001.1n 0 9000n 0 9000.1n 10m 9001n 10m 9001.1n 0
+ 10000n 0 10000.1n -2m 10001n -2m 10001.1n 0 11000n 0 11000.1n 20m 11001n 20m 11001.1n 0
+ 11150n 0 11150.1n 20m 11151n 20m 11151.1n 0 12000n 0 12000.1n -10m 12001n -10m 12001.1n 0)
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
save v(outp) v(outn) v(hit) v(vdd) v(xchannel.xdisc.inh) v(xchannel.pre_a)
tran 0.5n 14u 0 0.5n
let half_supply = mean(v(vdd)) / 2
let hit_high = v(hit) gt half_supply
let points = length(hit_high)
let last = points - 1
let before = last - 1
let now_high = hit_high[1,$&last]
let was_high = hit_high[0,$&before]
let rising = (now_high gt was_high)
let edge_time = time[1,$&last]
let errors = floor(mean(rising * (edge_time lt 1000n)) * last + 0.5)
let hits_1000 = floor(mean(rising * (edge_time ge 1000n) * (edge_time lt 2000n)) * last + 0.5)
let errors = errors + abs(hits_1000 - 0)
let hits_2000 = floor(mean(rising * (edge_time ge 2000n) * (edge_time lt 3000n)) * last + 0.5)
let errors = errors + abs(hits_2000 - 1)
let hits_3000 = floor(mean(rising * (edge_time ge 3000n) * (edge_time lt 4000n)) * last + 0.5)
let errors = errors + abs(hits_3000 - 1)
let hits_4000 = floor(mean(rising * (edge_time ge 4000n) * (edge_time lt 5000n)) * last + 0.5)
let errors = errors + abs(hits_4000 - 0)
let hits_5000 = floor(mean(rising * (edge_time ge 5000n) * (edge_time lt 6000n)) * last + 0.5)
let errors = errors + abs(hits_5000 - 1)
let hits_6000 = floor(mean(rising * (edge_time ge 6000n) * (edge_time lt 7000n)) * last + 0.5)
let errors = errors + abs(hits_6000 - 1)
let hits_7000 = floor(mean(rising * (edge_time ge 7000n) * (edge_time lt 8000n)) * last + 0.5)
let errors = errors + abs(hits_7000 - 1)
let hits_8000 = floor(mean(rising * (edge_time ge 8000n) * (edge_time lt 9000n)) * last + 0.5)
let errors = errors + abs(hits_8000 - 1)
let hits_9000 = floor(mean(rising * (edge_time ge 9000n) * (edge_time lt 10000n)) * last + 0.5)
let errors = errors + abs(hits_9000 - 1)
let hits_10000 = floor(mean(rising * (edge_time ge 10000n) * (edge_time lt 11000n)) * last + 0.5)
let errors = errors + abs(hits_10000 - 1)
let hits_11000 = floor(mean(rising * (edge_time ge 11000n) * (edge_time lt 12000n)) * last + 0.5)
let errors = errors + abs(hits_11000 - 1)
let hits_12000 = floor(mean(rising * (edge_time ge 12000n) * (edge_time lt 14000n)) * last + 0.5)
let errors = errors + abs(hits_12000 - 1)

* each overload's hit back low within 600 ns of its first charge
meas tran hit_10600 find v(hit) at=10600n
meas tran hit_11600 find v(hit) at=11600n
meas tran hit_12600 find v(hit) at=12600n
let late_hits = (hit_10600 gt half_supply) + (hit_11600 gt half_supply) + (hit_12600 gt half_supply)
let errors = errors + late_hits
print errors hits_5000 hits_7000 hits_8000 hits_9000 hits_10000 hits_11000 hits_12000 late_hits

* wrong-sign swing of the 20 pC pair at the output and at the preamp
let out = v(outp) - v(outn)
meas tran base_out avg out from=10900n to=10990n
meas tran low_out min out from=11000n to=11800n
meas tran base_pre avg v(xchannel.pre_a) from=10900n to=10990n
meas tran low_pre min v(xchannel.pre_a) from=11000n to=11800n
let wrong_sign_mv = (low_out - base_out) * 1e3
let preamp_low_mv = low_pre * 1e3
print wrong_sign_mv preamp_low_mv

* dead time: from the charge until the hold-off lets a new hit through
meas tran free_300 when v(xchannel.xdisc.inh)=$&half_supply fall=1 from=5001n
meas tran free_10p when v(xchannel.xdisc.inh)=$&half_supply fall=1 from=9001n
let dead_300_ns = (free_300 - 5000n) * 1e9
let dead_10p_ns = (free_10p - 9000n) * 1e9
print dead_300_ns dead_10p_ns

.endc
.end
