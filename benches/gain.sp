* olotail charge gain and peaking time
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* 100 fC of negative charge in 1 ns, 0.1 ns edges
idet wire 0 pwl(0 0 300n 0 300.1n 100u 301n 100u 301.1n 0)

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
save v(outp) v(outn) v(xchannel.pre_a) v(xchannel.shp_p) v(xchannel.shp_n) v(xchannel.xshaper.g1p) v(xchannel.xshaper.y1p)
tran 0.1n 500n 0 0.1n
let out = v(outp) - v(outn)
meas tran base avg out from=250n to=299n
let sig = out - base
meas tran peak max sig from=300n to=400n
let slope = deriv(sig)
meas tran tpeak when slope=0 fall=1 from=301n
let gain_mv_fc = peak / 100 * 1e3
let tpeak_ns = (tpeak - 300n) * 1e9
print gain_mv_fc tpeak_ns
let baseline_mv = base * 1e3
let preamp_v = v(xchannel.pre_a)[0]
let shaper_gate_v = v(xchannel.xshaper.g1p)[0]
let shaper_out_v = v(xchannel.shp_p)[0]
print baseline_mv preamp_v shaper_gate_v shaper_out_v
.endc
.end
