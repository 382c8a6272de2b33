* olotail threshold dac
.subckt olotail_dac vdd vss ib thr4 thr3 thr2 thr1 thr0 ithr

* start-up and power-down
* ib only starts and stops the reference. A 70 nA copy of it lifts d1 out of the zero state, and
* while ib is off, z rises and holds d1 low, so the reference stops with the bias.
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2
XQN qd ib vss vss sg13_lv_nmos w=0.15u l=10u
XQD qd qd vdd vdd sg13_lv_pmos w=0.5u l=4u
XQP d1 qd vdd vdd sg13_lv_pmos w=0.5u l=4u
XZP z vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XZN z ib vss vss sg13_lv_nmos w=1u l=1u
XKL d1 z vss vss sg13_lv_nmos w=0.5u l=0.13u

* vgs over r reference, fed from its own output
* The feed is a copy of the reference current, so the bias block's supply dependence does not
* reach Vgs. Fed from ib, the feed rose 7% over 1.08 to 1.32 V and moved the threshold by 2%.
XPG d1 pu vdd vdd sg13_lv_pmos w=50u l=4u ng=100
* The DAC's temperature share: at this density Vgs, and the threshold voltage with it, falls
* 4.8% from -20 to 85 C, between the pulse per fC at the comparator on the shaper of ratios
* (flat to 27 C, then 4.5% lower at 85 C). At 0.5u by 5u it held within 1%.
XM1 d1 g1 vss vss sg13_lv_nmos w=0.5u l=3u
* follower that holds Vgs across XRB
XM2 pu d1 g1 vss sg13_lv_nmos w=4u l=1u
* about 1.15 uA; same rppd as the coupling resistor
XRB g1 vss vss rppd w=0.5u l=760u

* unit master
* The reference current flows straight out of 100 fingers of the unit device, so every unit
* copies it at the same length, with its drain held by vb, which follows the supply. A
* PMOS-NMOS-PMOS tenth copy here moved the threshold by 8% over 1.08 to 1.32 V.
XPU pu pu vdd vdd sg13_lv_pmos w=50u l=4u ng=100

* pedestal
* nine units put 5 fC at code 14, away from the 15 to 16 carry
XUP sp pu vdd vdd sg13_lv_pmos w=4.5u l=4u ng=9
* always on, matches the code switches
XSP ithr vss sp vdd sg13_lv_pmos w=1u l=0.13u

* binary units
* 0.5u by 4u unit, 14 nA, 3% sigma
XU4 s4 pu vdd vdd sg13_lv_pmos w=8u l=4u ng=16
XU3 s3 pu vdd vdd sg13_lv_pmos w=4u l=4u ng=8
XU2 s2 pu vdd vdd sg13_lv_pmos w=2u l=4u ng=4
XU1 s1 pu vdd vdd sg13_lv_pmos w=1u l=4u ng=2
XU0 s0 pu vdd vdd sg13_lv_pmos w=0.5u l=4u
* minimum switches, 0.4 V of headroom under every unit
XS4 ithr b4 s4 vdd sg13_lv_pmos w=1u l=0.13u
XS3 ithr b3 s3 vdd sg13_lv_pmos w=1u l=0.13u
XS2 ithr b2 s2 vdd sg13_lv_pmos w=1u l=0.13u
XS1 ithr b1 s1 vdd sg13_lv_pmos w=1u l=0.13u
XS0 ithr b0 s0 vdd sg13_lv_pmos w=1u l=0.13u

* code inverters
XI4P b4 thr4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI4N b4 thr4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI3P b3 thr3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI3N b3 thr3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P b2 thr2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N b2 thr2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P b1 thr1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N b1 thr1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P b0 thr0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N b0 thr0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
Xw1 ithr vss cparasitic c=5f
.ends
