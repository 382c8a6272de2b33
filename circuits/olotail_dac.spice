* olotail threshold dac
.subckt olotail_dac vdd vss ib thr4 thr3 thr2 thr1 thr0 ithr

* bias master
* 2u by 2u fingers, 10 uA
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2

* vgs over r reference
* 5 uA feed for the vgs device
XNF pf ib vss vss sg13_lv_nmos w=2u l=2u
XPF pf pf vdd vdd sg13_lv_pmos w=2u l=2u
XPG d1 pf vdd vdd sg13_lv_pmos w=2u l=2u
* W/L 10 for weak inversion, -0.5 mV/K, and strong enough to pull d1 low when ib is off
XM1 d1 g1 vss vss sg13_lv_nmos w=10u l=1u
* follower that holds Vgs across XRB
XM2 pu d1 g1 vss sg13_lv_nmos w=4u l=1u
* 56 kohm, same rppd as the coupling resistor
XRB g1 vss vss rppd w=0.5u l=107u

* constant-gm shares
* The pulse at the comparator falls 28% from -20 to 85 C, since the shaper's and limiter's
* gains both fall with mobility, and Vgs/R alone falls only 15%. A constant-gm current,
* which rises with temperature, is taken off the Vgs/R current, so the threshold voltage
* falls 30% and the threshold in fC holds.
XNA pu ib vss vss sg13_lv_nmos w=0.15u l=12u
* 1.3 uA back into the unit diode, about half the unit current; with a third, the threshold on
* the wire still rose about 0.3 fC from -20 to 85 C
XPS pu pf vdd vdd sg13_lv_pmos w=0.52u l=2u

* scale to the unit array
* sum of the shares, about 2.8 uA
XPU pu pu vdd vdd sg13_lv_pmos w=10u l=2u ng=5
* tenth copy
XPC nd pu vdd vdd sg13_lv_pmos w=1u l=2u
XND nd nd vss vss sg13_lv_nmos w=1u l=2u
XNE pr nd vss vss sg13_lv_nmos w=1u l=2u
* 31 unit fingers, so full scale equals the reference
XPR pr pr vdd vdd sg13_lv_pmos w=15.5u l=4u ng=31

* pedestal
* nine units put 5 fC at code 14, away from the 15 to 16 carry
XUP sp pr vdd vdd sg13_lv_pmos w=4.5u l=4u ng=9
* always on, matches the code switches
XSP ithr vss sp vdd sg13_lv_pmos w=1u l=0.13u

* binary units
* 0.5u by 4u unit, 14 nA, 3% sigma
XU4 s4 pr vdd vdd sg13_lv_pmos w=8u l=4u ng=16
XU3 s3 pr vdd vdd sg13_lv_pmos w=4u l=4u ng=8
XU2 s2 pr vdd vdd sg13_lv_pmos w=2u l=4u ng=4
XU1 s1 pr vdd vdd sg13_lv_pmos w=1u l=4u ng=2
XU0 s0 pr vdd vdd sg13_lv_pmos w=0.5u l=4u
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
