* olotail limiter
.subckt olotail_limiter vdd vss ib inp inn outp outn

* bias master
* 2u by 2u fingers, 10 uA
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2

* input coupling, 100 ns
* AC coupling keeps the shaper's DC offset, 3 mV sigma after its four stages, off the limiting pair
XCip inp gp cap_cmim w=36.5u l=36.5u
XCin inn gn cap_cmim w=36.5u l=36.5u
XRip gp vlb vss rppd w=0.5u l=96u
XRin gn vlb vss rppd w=0.5u l=96u

* gate bias near 0.75 V: Vgs plus 10 uA on 35 kohm
XMBn pb ib vss vss sg13_lv_nmos w=4u l=2u ng=2
XMBp pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMBc vlb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XRb vlb vlr vss rppd w=0.5u l=67u
XMBd vlr vlr vss vss sg13_lv_nmos w=2u l=1u ng=1
XCb vlb vss cap_cmim w=20u l=20u

* first stage
* 60 uA tail, six times the master
XT1 t1 ib vss vss sg13_lv_nmos w=24u l=2u ng=12
* 32 um2 for 1 mV pair offset, so the 3-sigma offset at the input stays under 5 mV
XM1 d1n gp t1 vss sg13_lv_nmos w=48u l=0.67u ng=8
XM2 d1p gn t1 vss sg13_lv_nmos w=48u l=0.67u ng=8
* 6.3 kohm for a stage gain of 3, 2 um wide so the loads match to 0.3 mV at the input
XR1 vdd d1n vss rppd w=2u l=48u
XR2 vdd d1p vss rppd w=2u l=48u

* second stage
* 240 uA tail, 24 times the master, to drive the coupling capacitors
XT2 t2 ib vss vss sg13_lv_nmos w=96u l=2u ng=48
* 18 um2 so the second pair adds 0.5 mV at the input
XM3 outn d1p t2 vss sg13_lv_nmos w=36u l=0.5u ng=6
XM4 outp d1n t2 vss sg13_lv_nmos w=36u l=0.5u ng=6
* 1.9 kohm for a stage gain of 3, 0.45 V limited swing
XR3 vdd outn vss rppd w=1u l=7u
XR4 vdd outp vss rppd w=1u l=7u

* wire loads
Xw1 d1n vss cparasitic c=5f
Xw2 d1p vss cparasitic c=5f
Xw3 outn vss cparasitic c=10f
Xw4 outp vss cparasitic c=10f
.ends
