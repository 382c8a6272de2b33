* olotail ion-tail residue
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* avalanche current I0/(1+t/t0), t0 = 1 ns, cut at 1 us, 100 fC
bdet wire 0 i = (time > 300n && time < 1300n) ? 14.474u * min(1, (time - 300n) / 0.1n) / (1 + (time - 300n) / 1n) : 0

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
tran 0.1n 700n 0 0.2n
let out = v(outp) - v(outn)
meas tran base avg out from=250n to=299n
let sig = out - base
meas tran peak max sig from=300n to=400n
let slope = deriv(sig)
meas tran tpeak when slope=0 fall=1 from=301n
let window_start = tpeak + 40n
let window_end = tpeak + 300n
meas tran late_max max sig from=$&window_start to=$&window_end
meas tran late_min min sig from=$&window_start to=$&window_end
let residue_pct = 100 * max(abs(late_max), abs(late_min)) / peak
let tpeak_ns = (tpeak - 300n) * 1e9
print residue_pct tpeak_ns

.endc
.end
