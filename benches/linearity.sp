* olotail amplitude linearity at 300 fC
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* 100 fC and 300 fC of negative charge in 1 ns, 1 us apart
idet wire 0 pwl(0 0 300n 0 300.1n 0.0001 301n 0.0001 301.1n 0 1300n 0 1300.1n 0.0003 1301n 0.0003 1301.1n 0)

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
save v(outp) v(outn)
tran 0.2n 1.5u 0 0.2n
let out = v(outp) - v(outn)
meas tran base_small avg out from=250n to=299n
meas tran base_large avg out from=1250n to=1299n
meas tran peak_small max out from=300n to=400n
meas tran peak_large max out from=1300n to=1400n
let ratio = (peak_large - base_large) / (peak_small - base_small)
let compression_pct = 100 * (1 - ratio / 3)
print compression_pct ratio
.endc
.end
