* olotail bias
.subckt olotail_bias vdd vss en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac ib_sh3

* enable
XMe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* constant-gm core, 10 uA per pmos finger
XMn1 ng ng vss vss sg13_lv_nmos w=20u l=1u ng=4 $ weak inversion at 20 uA, so the current follows kT/q over R
XMn2 pg ng rs vss sg13_lv_nmos w=160u l=1u ng=32 $ 8 times XMn1
XRs rs rf vss rppd w=1u l=16.5u $ 4.3 kohm sets 20 uA in the core at tt
XMsw rf en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 50 ohm in series with XRs, opens the leakage path through XMn2 when off
XMp1 ng pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ two 8u/2u fingers, long for matching to the outputs
XMp2 pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ as XMp1

* start-up
XMs1 su pg vdd vdd sg13_lv_pmos w=8u l=2u $ one finger, lifts su once the core conducts
XMs2 su en vss vss sg13_lv_nmos w=0.15u l=10u $ weak pull-down, about 0.5 uA after start
XMs3 su en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the kick off while en is low
XMs4 ng su vdd vdd sg13_lv_pmos w=1u l=0.5u $ kick into the nmos diode

* power-down
XMd1 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u $ clamp
XMd2 ng enb vss vss sg13_lv_nmos w=1u l=0.13u $ clamp
XMd3 pc en vdd vdd sg13_lv_pmos w=1u l=0.13u $ clamp

* output cascode gate
* A diode of a sixth of the outputs' W/L sits about two and a half overdrives below vdd, so each
* output device keeps one and a half overdrives across it as the core current moves over the corners.
XMc1 pc pc vdd vdd sg13_lv_pmos w=2u l=3u $ a sixth of the outputs' W/L
XMc2 pc ng vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 10 uA, half of XMn1

* vgs over r branch
* The shaper and driver must carry the same signal current at every corner, but the core's
* current falls to 0.65x at ss_cold; this nearly flat share is added to their outputs to halve
* that drop.
XMv0 vf pg vdd vdd sg13_lv_pmos w=8u l=2u $ 10 uA feed, one finger of the core mirror
XMv1 vf vg vss vss sg13_lv_nmos w=10u l=1u $ Vgs device, weak inversion
XMv2 pv vf vg vss sg13_lv_nmos w=4u l=1u $ follower holds Vgs across XRv
XRv vg vss vss rppd w=0.5u l=52u $ 27 kohm, about 10 uA at tt
XMv3 pv pv vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ two fingers, so its copies sit at about the core's density at ss_cold
XMd4 pv en vdd vdd sg13_lv_pmos w=1u l=0.13u $ clamp
XMd5 vf enb vss vss sg13_lv_nmos w=1u l=0.13u $ clamp, vf has no other path while the feed is off
XMo7 a7 pv vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ copy of the Vgs/R current
XMk7 ib_drv pc a7 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1, sums into the driver's bias
XMo8 a8 pv vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ as XMo7
XMk8 ib_shp pc a8 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1, sums into the shaper's bias
* The shaper's last stage sets the level at the driver's input with its load drop. Three
* quarters of Vgs/R hold that drop nearly flat, where the half share leaves it 0.12 V
* larger at ff_hot than at ss_cold, against the last pair at ff_hot and the driver at ss_cold.
XMo9 a9 pv vdd vdd sg13_lv_pmos w=24u l=2u ng=3 $ 15 uA of the Vgs/R current
XMk9 ib_sh3 pc a9 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo10 a10 pg vdd vdd sg13_lv_pmos w=4u l=2u $ half a finger of the core mirror, 5 uA
XMk10 ib_sh3 pc a10 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1

* outputs, 10 uA each
XMo1 a1 pg vdd vdd sg13_lv_pmos w=8u l=2u $ one finger of the core mirror
XMk1 ib_pre pc a1 vdd sg13_lv_pmos w=8u l=0.5u $ cascode, keeps the output flat to 0.5% from 0.3 to 0.75 V
XMo2 a2 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1
XMk2 ib_shp pc a2 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo3 a3 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1
XMk3 ib_drv pc a3 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo4 a4 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1
XMk4 ib_lim pc a4 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo5 a5 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1
XMk5 ib_disc pc a5 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo6 a6 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1
XMk6 ib_dac pc a6 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1

* ready detector
XMr1 vr pg vdd vdd sg13_lv_pmos w=8u l=2u $ one finger
XRr vr vss vss rppd w=0.5u l=130u $ 68 kohm, vr reaches about 0.65 V at the final current
XMr2 t enb vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak pull-up, XMr3 wins at about half the final current
XMr3 t vr vss vss sg13_lv_nmos w=2u l=1u $ threshold device
XMr5 t en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds t high while en is low

* delay the ready flag by about 100 ns so the outputs are within 1% when it rises
XMr6 ul pg vdd vdd sg13_lv_pmos w=2u l=2u $ quarter finger, about 2.5 uA
XMr7 u t ul vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum
XMr8 u t vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum
XCr u vss cap_cmim w=7u l=30u $ 0.31 pF
XMr9 ub u vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMr10 ub u vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* rdy is low while en is low
XMn3 rdy ub vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMn4 rdy enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMn5 rdy ub nx vdd sg13_lv_pmos w=2u l=0.13u $ series pair, twice the nmos width
XMn6 nx enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ series pair

* estimated wire loads
Xwpg pg vss cparasitic c=10f
Xwng ng vss cparasitic c=5f
Xwpc pc vss cparasitic c=10f
.ends olotail_bias
