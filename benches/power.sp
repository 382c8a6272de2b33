* olotail active power
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* no charge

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
save v(vdd) v(vmid) i(vdd) i(vmid)
tran 1n 1u 0 1n
let supply_power = -v(vdd) * i(vdd) - v(vmid) * i(vmid)
meas tran power_w avg supply_power from=500n to=1u
meas tran idd avg i(vdd) from=500n to=1u
let active_mw = power_w * 1e3
let vdd_ma = -idd * 1e3
print active_mw vdd_ma

.endc
.end
