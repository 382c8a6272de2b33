* olotail wake from power-down
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
idet wire 0 pwl(0 0 2200n 0 2200.1n 0.0001 2201n 0.0001 2201.1n 0 5200n 0 5200.1n 0.0001 5201n 0.0001 5201.1n 0)
* static pins through 1 kohm, threshold code 14 for 5 fC
* en has a dc value of vdd for the enabled operating point, the settled reference, and rises at 200 ns in the transient
ven enable 0 dc {vdd} pwl(0 0 200n 0 201n {vdd})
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
* settled baseline: the enabled operating point, with the detector's 1 Mohm and 470 pF at rest
op
let base_op = v(outp) - v(outn)
let preamp_op = v(xchannel.pre_a)
print base_op preamp_op
set base_op_v = $&base_op

save v(outp) v(outn) v(hit) v(vdd) v(xchannel.xhold.rst)
tran 0.5n 5.6u 0 0.5n
let out = v(outp) - v(outn)
meas tran base_wake avg out from=2150n to=2199n
meas tran base_settled avg out from=5150n to=5199n
let baseline_mv = abs(base_wake - $base_op_v) * 1e3
let late_baseline_mv = abs(base_settled - $base_op_v) * 1e3
print late_baseline_mv
meas tran peak_wake max out from=2200n to=2300n
meas tran peak_settled max out from=5200n to=5300n
let peak_err_pct = 100 * abs((peak_wake - base_wake) - (peak_settled - base_settled)) / (peak_settled - base_settled)
let half_supply = mean(v(vdd)) / 2
let hit_high = v(hit) gt half_supply
let points = length(hit_high)
let last = points - 1
let before = last - 1
let now_high = hit_high[1,$&last]
let was_high = hit_high[0,$&before]
let rising = (now_high gt was_high)
let edge_time = time[1,$&last]
let early_fires = floor(mean(rising * (edge_time ge 201n) * (edge_time lt 2200n)) * last + 0.5)
let test_hits = floor(mean(rising * (edge_time ge 2200n) * (edge_time lt 2700n)) * last + 0.5)
let settled_hits = floor(mean(rising * (edge_time ge 5200n) * (edge_time lt 5600n)) * last + 0.5)
meas tran hit_wake when v(hit)=$&half_supply rise=1 from=2200n
meas tran hit_settled when v(hit)=$&half_supply rise=1 from=5200n
let hit_delay_err_ns = abs((hit_wake - 2200n) - (hit_settled - 5200n)) * 1e9
print baseline_mv peak_err_pct early_fires test_hits settled_hits hit_delay_err_ns

* overload resets anywhere in the wake transient
let reset_high = v(xchannel.xhold.rst) gt half_supply
let reset_now = reset_high[1,$&last]
let reset_was = reset_high[0,$&before]
let resets = floor(mean(reset_now gt reset_was) * last + 0.5)
print resets

.endc
.end
