* olotail timing threshold 2 us after enable
* A 3 fC charge 2 us after enable, and the same charge on a channel that starts enabled. At
* each, the discriminator's input pair sees the DAC's step across its coupling resistor and the
* limiter's pulse; their ratio times the charge is the threshold that the two set, before the
* comparator's own offset and hysteresis, which are the same in both. 3 fC stays below the
* 5 fC of code 14, so the comparator does not fire and kick its inputs where the pulse peaks.
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies; vmid at half the supply, also where the row runs at another supply
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias, 3 fC in 1 ns at 2.2 us
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
idet wire 0 pwl(0 0 2200n 0 2200.1n 3u 2201n 3u 2201.1n 0)
* static pins through 1 kohm, threshold code 14; en rises at 200 ns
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
set num_threads=1
save v(xchannel.xdisc.cp) v(xchannel.ithr) v(xchannel.lim_p) v(xchannel.lim_n) v(xchannel.xlimiter.g0) v(hit) v(vdd)

* wake from the powered-down operating point, charge 2 us after enable
tran 0.5n 2350n 0 0.5n
let pair = v(xchannel.xdisc.cp) - v(xchannel.ithr)
let lim = v(xchannel.lim_p) - v(xchannel.lim_n)
meas tran step_wake avg pair from=2150n to=2199n
meas tran top_wake max pair from=2200n to=2300n
meas tran lim_base_wake avg lim from=2150n to=2199n
meas tran lim_top_wake max lim from=2200n to=2300n
meas tran g0_wake avg v(xchannel.xlimiter.g0) from=2000n to=2200n
let half_supply = mean(v(vdd)) / 2
let supply = v(vdd)[0]
let high = v(hit) gt half_supply
let last = length(high) - 1
let before = last - 1
let rising = (high[1,$&last] gt high[0,$&before]) * (time[1,$&last] ge 2200n)
let hits_wake = floor(mean(rising) * last + 0.5)

* the same charge on the enabled channel
alter @ven[pwl] = [ 0 $&supply 1e-6 $&supply ]
alter @idet[pwl] = [ 0 0 300e-9 0 300.1e-9 3e-6 301e-9 3e-6 301.1e-9 0 ]
tran 0.5n 450n 0 0.5n
let pair = v(xchannel.xdisc.cp) - v(xchannel.ithr)
let lim = v(xchannel.lim_p) - v(xchannel.lim_n)
meas tran step_settled avg pair from=250n to=299n
meas tran top_settled max pair from=300n to=400n
meas tran lim_base_settled avg lim from=250n to=299n
meas tran lim_top_settled max lim from=300n to=400n
meas tran g0_settled avg v(xchannel.xlimiter.g0) from=200n to=300n
let half_supply = mean(v(vdd)) / 2
let high = v(hit) gt half_supply
let last = length(high) - 1
let before = last - 1
let rising = (high[1,$&last] gt high[0,$&before]) * (time[1,$&last] ge 300n)
let pulse_hits = tran1.hits_wake + floor(mean(rising) * last + 0.5)

* the threshold that each sets, and what moved
let threshold_wake_fc = 3 * (-tran1.step_wake) / (tran1.top_wake - tran1.step_wake)
let threshold_settled_fc = 3 * (-step_settled) / (top_settled - step_settled)
let threshold_shift_fc = threshold_wake_fc - threshold_settled_fc
let threshold_err_fc = abs(threshold_shift_fc)
let lim_pulse_ratio = (tran1.lim_top_wake - tran1.lim_base_wake) / (lim_top_settled - lim_base_settled)
let dac_step_ratio = tran1.step_wake / step_settled
let g0_move_mv = (tran1.g0_wake - g0_settled) * 1e3
print threshold_wake_fc threshold_settled_fc threshold_shift_fc lim_pulse_ratio dac_step_ratio g0_move_mv
print threshold_err_fc pulse_hits
.endc
.end
