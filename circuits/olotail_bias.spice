* olotail bias
.subckt olotail_bias vdd vss en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac ib_sh3

* enable
XMe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* constant-gm core, 9 uA per pmos finger
XMn1 ng ng vss vss sg13_lv_nmos w=20u l=1u ng=4 $ moderate inversion at 18 uA, so the current follows kT/q over R
XMn2 pd ng rs vss sg13_lv_nmos w=160u l=1u ng=32 $ 8 times XMn1
XMn2c pg ncg pd vss sg13_lv_nmos w=40u l=0.5u ng=4 $ cascode, holds XMn2's drain near XMn1's so the supply cannot move the current
XRs rs rf vss rppd w=1u l=16.5u $ 4.3 kohm sets 18 uA in the core at tt
XMsw rf en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 50 ohm in series with XRs, opens the leakage path through XMn2 when off
XMp1 pn pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ two 8u/2u fingers, long for matching to the outputs
XMp1c ng pc pn vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ cascode on the output cascodes' gate, so XMp1 sits at XMp2's drop
XMp2 pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ as XMp1

* start-up
XMs1 su pg vdd vdd sg13_lv_pmos w=8u l=2u $ one finger, lifts su once the core conducts
XMs2 su en vss vss sg13_lv_nmos w=0.15u l=10u $ weak pull-down, about 0.5 uA after start
XMs3 su en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the kick off while en is low
XMs4 ng su vdd vdd sg13_lv_pmos w=1u l=0.5u $ kick into the nmos diode

* core cascode gate
* Two diodes on a resistor from vdd sit near 0.7 V, so XMn2's drain moves only 60 mV from 1.08
* to 1.32 V, where it moved 0.24 V and the core's current 10%. The resistor, not a copy of the core, feeds them, since a copy would
* leave the cascode off in the zero-current state and the kick could not start the core.
XMg0 ncr enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ opens the feed while powered down
XRg ncr ncg vss rppd w=0.5u l=250u $ 130 kohm, about 4 uA
XMg1 ncg ncg ncm vss sg13_lv_nmos w=2u l=1u $ diode
XMg2 ncm ncm vss vss sg13_lv_nmos w=2u l=1u $ diode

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
* A current that falls with temperature, from Vgs across an rppd
XMv0 vf pg vdd vdd sg13_lv_pmos w=8u l=2u $ 10 uA feed, one finger of the core mirror
XMv1 vf vg vss vss sg13_lv_nmos w=10u l=1u $ Vgs device, weak inversion
XMv2 pv vf vg vss sg13_lv_nmos w=4u l=1u $ follower holds Vgs across XRv
XRv vg vss vss rppd w=0.5u l=52u $ 27 kohm, about 10 uA at tt
XMv3 pv pv vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ two fingers, at the core's density
XMd4 pv en vdd vdd sg13_lv_pmos w=1u l=0.13u $ clamp
XMd5 vf enb vss vss sg13_lv_nmos w=1u l=0.13u $ clamp, vf has no other path while the feed is off
XMv4 nv pv vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ copy into the sink master
XMv5 nv nv vss vss sg13_lv_nmos w=4u l=2u ng=2 $ sink master, 10 uA
XMd6 nv enb vss vss sg13_lv_nmos w=1u l=0.13u $ clamp

* signal-path shares
* The shaper's and driver's gains are load over degeneration plus 1/gm, so their tails run on
* the core's current, whose gm follows 1/R of the same rppd. The pairs sit in moderate
* inversion, where gm per current still falls with temperature, so each share is 1.25 times
* the core's current less a quarter of the Vgs/R current, which rises that much faster.
XMo7 a7 pg vdd vdd sg13_lv_pmos w=8u l=2u $ second finger of the driver's 20 uA
XMk7 ib_drv pc a7 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo11 a11 pg vdd vdd sg13_lv_pmos w=4u l=2u $ half finger, the driver's extra quarter
XMk11 ib_drv pc a11 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMt1 ib_drv nv vss vss sg13_lv_nmos w=2u l=2u $ 5 uA of Vgs/R taken off
* The shaper's stage 1 master sits 0.15 V higher on its degeneration, which leaves no room for
* a cascode at 1.08 V and 85 C, so its fingers feed it directly.
XMo8 ib_shp pg vdd vdd sg13_lv_pmos w=8u l=2u $ second finger of the shaper's 20 uA
XMo12 ib_shp pg vdd vdd sg13_lv_pmos w=4u l=2u $ half finger, the shaper's extra quarter
XMt2 ib_shp nv vss vss sg13_lv_nmos w=2u l=2u $ as XMt1
XMo9 a9 pg vdd vdd sg13_lv_pmos w=8u l=2u $ stage 3's 20 uA in two fingers
XMk9 ib_sh3 pc a9 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo10 a10 pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo9
XMk10 ib_sh3 pc a10 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMo13 a13 pg vdd vdd sg13_lv_pmos w=4u l=2u $ half finger, stage 3's extra quarter
XMk13 ib_sh3 pc a13 vdd sg13_lv_pmos w=8u l=0.5u $ as XMk1
XMt3 ib_sh3 nv vss vss sg13_lv_nmos w=2u l=2u $ as XMt1

* outputs, 10 uA each
XMo1 a1 pg vdd vdd sg13_lv_pmos w=8u l=2u $ one finger of the core mirror
XMo14 a1 pg vdd vdd sg13_lv_pmos w=2u l=2u $ a quarter more for the preamplifier, whose input device sets the ENC
XMk1 ib_pre pc a1 vdd sg13_lv_pmos w=8u l=0.5u $ cascode, keeps the output flat to 0.5% from 0.3 to 0.75 V
XMo2 ib_shp pg vdd vdd sg13_lv_pmos w=8u l=2u $ as XMo1, no cascode, as XMo8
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
