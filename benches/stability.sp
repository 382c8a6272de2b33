* olotail preamplifier loop stability
.option num_threads=1

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}
ven enable 0 {vdd}
ren enable en 1k

* detector on side A, dummy load on side B
cwire wire 0 20p
cblock wire in_a 470p
rbias wire 0 1meg
* 2 fC in 1 ns for the settling of side A
idet wire 0 pwl(0 0 300n 0 300.1n 2u 301n 2u 301.1n 0)

* front end as in the channel, with each feedback loop opened by a probe
xbias vdd 0 en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac ib_sh3 olotail_bias
xhold vdd 0 en rdy ib_pre in_a in_b pre_a pre_b da db over olotail_hold
xinject vdd 0 0 0 in_a olotail_inject
* input gate resistance of the drawn preamplifier, one per side, from its layout: 50 fingers of
* 10 um / 0.13 um at 7 ohm/sq contacted at both ends give R_poly/12 / 50 = 0.90 ohm; with the
* contacts, vias, buses and feed 1.61 ohm (layout/olotail_dualpre.py prints the sum). As rsil
* (7 ohm/sq, 4.5 ohm um per head): 7 x 3.32 / 20.01 + 2 x 4.5 / 20 = 1.61 ohm
xrga in_a gate_a 0 rsil w=20u l=3.32u
xrgb in_b gate_b 0 rsil w=20u l=3.32u
xpre vdd 0 ib_pre en gate_a gate_b fb_a fb_b pre_a pre_b da db olotail_dualpre
xdummy in_b 0 olotail_cdummy
xshaper vdd 0 ib_shp ib_sh3 en pre_a pre_b shp_p shp_n olotail_shaper
xdriver vdd 0 ib_drv en shp_p shp_n outp outn vmid olotail_driver
xlimiter vdd 0 ib_lim en shp_p shp_n lim_p lim_n olotail_limiter
cload_p outp 0 3p
cload_n outn 0 3p
rdac ib_dac 0 50k
rdisc ib_disc 0 50k
clim_p lim_p 0 300f
clim_n lim_n 0 300f

* replicas of the feedback parts, to express the response in Q/Cf and RfCf
vcf cfr 0 dc 0 ac 0
xcf cfr 0 cap_cmim w=25.8u l=25.8u
vrf rfr 0 dc 0.1 ac 0
xrf rfr 0 0 rppd w=0.5u l=192u

* loop probes, voltage and current injection
vprobe_a fb_a in_a dc 0 ac 0
iprobe_a 0 fb_a dc 0 ac 0
vprobe_b fb_b in_b dc 0 ac 0
iprobe_b 0 fb_b dc 0 ac 0

.control
set num_threads=1
op

* side A, the detector side
alter vprobe_a ac = 1
ac dec 20 1k 10g
alter vprobe_a ac = 0
alter iprobe_a ac = 1
ac dec 20 1k 10g
alter iprobe_a ac = 0
let loop_a = -1/(1-1/(2*(ac1.i(vprobe_a)*ac2.v(fb_a)-ac1.v(fb_a)*ac2.i(vprobe_a))+ac1.v(fb_a)+ac2.i(vprobe_a)))
let mag_a = db(loop_a)
let phase_a = 180/pi*cph(loop_a)
meas ac crossover_a when mag_a=0 fall=1
meas ac phase_cross_a find phase_a at=crossover_a
meas ac loop_dc_a_db find mag_a at=1k
meas ac loop_10m_a_db find mag_a at=10meg

* side B, the dummy side
alter vprobe_b ac = 1
ac dec 20 1k 10g
alter vprobe_b ac = 0
alter iprobe_b ac = 1
ac dec 20 1k 10g
let loop_b = -1/(1-1/(2*(ac3.i(vprobe_b)*ac4.v(fb_b)-ac3.v(fb_b)*ac4.i(vprobe_b))+ac3.v(fb_b)+ac4.i(vprobe_b)))
let mag_b = db(loop_b)
let phase_b = 180/pi*cph(loop_b)
meas ac crossover_b when mag_b=0 fall=1
meas ac phase_cross_b find phase_b at=crossover_b
meas ac loop_dc_b_db find mag_b at=1k
meas ac loop_10m_b_db find mag_b at=10meg

let pm_a = 180 + ac2.phase_cross_a
let pm_b = 180 + phase_cross_b
let pm_deg = min(pm_a, pm_b)
let crossover_a_mhz = ac2.crossover_a / 1e6
let crossover_b_mhz = crossover_b / 1e6
let open_loop_gain = 10^(min(ac2.loop_dc_a_db, loop_dc_b_db)/20)
let loop_10m_db = min(ac2.loop_10m_a_db, loop_10m_b_db)
print pm_deg pm_a pm_b crossover_a_mhz crossover_b_mhz open_loop_gain loop_10m_db

* settling of side A after 2 fC: the share of Q/Cf at its peak, and the decay time constant
tran 0.05n 500n 0 0.05n
meas tran base avg v(pre_a) from=250n to=299n
meas tran peak max v(pre_a) from=300n to=400n
meas tran late_a find v(pre_a) at=340n
meas tran late_b find v(pre_a) at=440n
let step = peak - base
let decay_ns = 100 / ln((late_a - base) / (late_b - base))
set step_v = $&step
set decay_v = $&decay_ns

* feedback parts at this corner
alter vcf ac = 1
ac lin 1 1meg 1meg
let cf = abs(imag(i(vcf))) / (2 * pi * 1meg)
let rf = 0.1 / abs(op1.i(vrf))
let rfcf_ns = rf * cf * 1e9
let cf_pf = cf * 1e12

let peak_share_pct = 100 * $step_v / (2e-15 / cf)
let decay_ns = $decay_v
print cf_pf rfcf_ns peak_share_pct decay_ns
.endc
.end
