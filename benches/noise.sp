* olotail equivalent noise charge
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* 100 fC in 1 ns for the gain; ac 1 for the noise transfer
idet wire 0 dc 0 ac 1 pwl(0 0 300n 0 300.1n 100u 301n 100u 301.1n 0)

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
tran 0.1n 400n 0 0.1n
let out = v(outp) - v(outn)
meas tran base avg out from=250n to=299n
let sig = out - base
meas tran peak max sig from=300n to=400n
noise v(outp, outn) idet dec 20 1k 3g
setplot noise2
let vnoise = onoise_total
let enc_e = vnoise / (tran1.peak / 100e-15) / 1.602e-19
print enc_e
let vnoise_uv = vnoise * 1e6
print vnoise_uv

* the same with 40 pF on the wire
alter cwire = 40p
tran 0.1n 400n 0 0.1n
let out = v(outp) - v(outn)
meas tran base_40 avg out from=250n to=299n
let sig = out - base_40
meas tran peak_40 max sig from=300n to=400n
noise v(outp, outn) idet dec 20 1k 3g
setplot noise4
let enc_40pf_e = onoise_total / (tran2.peak_40 / 100e-15) / 1.602e-19
print enc_40pf_e
.endc
.end
