* olotail limiter offset from the whole channel
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* ac source for the limiter's gain
idet wire 0 dc 0 ac 1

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
save v(xchannel.lim_p) v(xchannel.lim_n) v(xchannel.shp_p) v(xchannel.shp_n) v(outp) v(outn)
tran 2n 1u 0 2n
meas tran limiter_out avg v(xchannel.lim_p) from=800n to=1u
meas tran limiter_out_n avg v(xchannel.lim_n) from=800n to=1u
meas tran shaper_out avg v(xchannel.shp_p) from=800n to=1u
meas tran shaper_out_n avg v(xchannel.shp_n) from=800n to=1u
meas tran driver_out avg v(outp) from=800n to=1u
meas tran driver_out_n avg v(outn) from=800n to=1u
let limiter_out_mv = (limiter_out - limiter_out_n) * 1e3
let shaper_out_mv = (shaper_out - shaper_out_n) * 1e3
let output_mv = (driver_out - driver_out_n) * 1e3
ac lin 1 10meg 10meg
let limiter_gain = mag(v(xchannel.lim_p) - v(xchannel.lim_n)) / mag(v(xchannel.shp_p) - v(xchannel.shp_n))
let limiter_in_mv = tran1.limiter_out_mv / limiter_gain
let shaper_offset_mv = tran1.shaper_out_mv
let output_mv = tran1.output_mv
print limiter_in_mv shaper_offset_mv output_mv limiter_gain
.endc
.end
