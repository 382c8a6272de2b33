* olotail charge sweep and linearity
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* negative charges of 2, 5, 10, 20, 50, 100, 150, 200, 250, 300 fC in 1 ns, 400 ns apart
idet wire 0 pwl(0 0 300n 0 300.1n 2e-06 301n 2e-06 301.1n 0 700n 0 700.1n 5e-06 701n 5e-06 701.1n
+ 0 1100n 0 1100.1n 1e-05 1101n 1e-05 1101.1n 0 1500n 0 1500.1n 2e-05 1501n 2e-05 1501.1n 0
+ 1900n 0 1900.1n 5e-05 1901n 5e-05 1901.1n 0 2300n 0 2300.1n 0.0001 2301n 0.0001 2301.1n 0
+ 2700n 0 2700.1n 0.00015 2701n 0.00015 2701.1n 0 3100n 0 3100.1n 0.0002 3101n 0.0002 3101.1n
+ 0 3500n 0 3500.1n 0.00025 3501n 0.00025 3501.1n 0 3900n 0 3900.1n 0.0003 3901n 0.0003 3901.1n
+ 0)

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
tran 0.1n 4300n 0 0.1n
let out = v(outp) - v(outn)

* gain at each charge, from its peak over the baseline before it
meas tran base_2 avg out from=270n to=299n
meas tran top_2 max out from=300n to=400n
let gain_2 = (top_2 - base_2) / 2 * 1e3
meas tran base_5 avg out from=670n to=699n
meas tran top_5 max out from=700n to=800n
let gain_5 = (top_5 - base_5) / 5 * 1e3
meas tran base_10 avg out from=1070n to=1099n
meas tran top_10 max out from=1100n to=1200n
let gain_10 = (top_10 - base_10) / 10 * 1e3
meas tran base_20 avg out from=1470n to=1499n
meas tran top_20 max out from=1500n to=1600n
let gain_20 = (top_20 - base_20) / 20 * 1e3
meas tran base_50 avg out from=1870n to=1899n
meas tran top_50 max out from=1900n to=2000n
let gain_50 = (top_50 - base_50) / 50 * 1e3
meas tran base_100 avg out from=2270n to=2299n
meas tran top_100 max out from=2300n to=2400n
let gain_100 = (top_100 - base_100) / 100 * 1e3
meas tran base_150 avg out from=2670n to=2699n
meas tran top_150 max out from=2700n to=2800n
let gain_150 = (top_150 - base_150) / 150 * 1e3
meas tran base_200 avg out from=3070n to=3099n
meas tran top_200 max out from=3100n to=3200n
let gain_200 = (top_200 - base_200) / 200 * 1e3
meas tran base_250 avg out from=3470n to=3499n
meas tran top_250 max out from=3500n to=3600n
let gain_250 = (top_250 - base_250) / 250 * 1e3
meas tran base_300 avg out from=3870n to=3899n
meas tran top_300 max out from=3900n to=4000n
let gain_300 = (top_300 - base_300) / 300 * 1e3

* linearity against the small charges
let compression_pct = 100 * (1 - gain_300 / gain_100)
let gain_100_error_pct = 100 * abs(gain_100 / gain_10 - 1)
print gain_2 gain_5 gain_10 gain_20 gain_50 gain_100 gain_150 gain_200 gain_250 gain_300
print compression_pct gain_100_error_pct
.endc
.end
