* olotail limiter
.subckt olotail_limiter vdd vss ib inp inn outp outn

* bias master
* 2u by 2u fingers, 10 uA
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2

* first stage
* 60 uA tail, six times the master
XT1 t1 ib vss vss sg13_lv_nmos w=24u l=2u ng=12
* 11.7 um2 for 1.6 mV pair offset, the most area that keeps the input under 100 fF
XM1 d1n inp t1 vss sg13_lv_nmos w=18u l=0.65u ng=4
XM2 d1p inn t1 vss sg13_lv_nmos w=18u l=0.65u ng=4
* 6.3 kohm for a stage gain of 3
XR1 vdd d1n vss rppd w=1u l=24u
XR2 vdd d1p vss rppd w=1u l=24u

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
