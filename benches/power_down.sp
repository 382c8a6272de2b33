* olotail powered-down supply current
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
ven enable 0 0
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
save i(vdd) i(vmid)
tran 1n 2u 0 2n
meas tran idd avg i(vdd) from=1u to=2u
meas tran imid avg i(vmid) from=1u to=2u
let idd_ua = (-idd + abs(imid)) * 1e6
print idd_ua

.endc
.end
