* olotail limiter
.subckt olotail_limiter vdd vss ib en inp inn outp outn

* start-up and power-down
* ib starts and stops the reference. A 0.6 uA copy of it into d0 is part of the reference's
* balance. While ib is off, z rises and holds d0 low, so the reference stops with the bias.
* While en is low, XPR holds pr at vdd, so every node of the reference has a defined level.
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2
XQN qd ib vss vss sg13_lv_nmos w=0.5u l=4u
XQD qd qd vdd vdd sg13_lv_pmos w=0.5u l=4u
XQP d0 qd vdd vdd sg13_lv_pmos w=0.5u l=4u
XZP z vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XZN z ib vss vss sg13_lv_nmos w=1u l=1u
XKL d0 z vss vss sg13_lv_nmos w=0.5u l=0.13u
XPR pr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* pull the mirror's cascode gate low too, so pa, pf and pl follow pr, d0 and vcg while powered down
XKP pk z vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up kick
* d0 carries the loop's 2 pF, which the 0.6 uA copy alone would need about 2 us to lift.
* While g0 is low, XS draws on the mirror, and XPF charges d0 with its copy. XSN has four
* times XM0's W/L at a twentieth of its current, so it takes the copy of XQS and turns XS off
* once g0 passes 0.1 to 0.3 V, below its settled 0.37 to 0.45 V.
XQS s qd vdd vdd sg13_lv_pmos w=0.5u l=4u
XSN s g0 vss vss sg13_lv_nmos w=4u l=0.5u
XS pr s vss vss sg13_lv_nmos w=0.5u l=2u
XKS s z vss vss sg13_lv_nmos w=0.5u l=0.13u

* constant-gm reference, fed from its own output
* The bias block's current rises 10% from 1.08 to 1.32 V, and the limiter's gain followed it by
* 14%. Here XR0 carries the difference of the Vgs of XM0 and of the eight-finger master XN0 at
* the same current, so the master's gm, and the pairs' with it, track 1/R over temperature and
* not the supply.
XP0 pa pr vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XP0k pr pk pa vdd sg13_lv_pmos w=32u l=0.5u ng=4
XPF pf pr vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XPFk d0 pk pf vdd sg13_lv_pmos w=32u l=0.5u ng=4
XM0 d0 g0 vss vss sg13_lv_nmos w=4u l=2u ng=2
XF0 pr d0 g0 vss sg13_lv_nmos w=64u l=4u ng=4
XR0 g0 nm vss rppd w=0.5u l=24u
* tail master, 2u by 2u fingers at 1.25 uA
XN0 nm nm vss vss sg13_lv_nmos w=16u l=2u ng=8
XRP g0 vss vss rppd w=0.5u l=480u
XC0 g0 vss cap_cmim w=10u l=10u
* dominant pole of the loop
* Without it the loop gain of 11 to 17 met the poles at g0 and pr near 7 MHz with 4 to 29 deg of
* phase margin, and g0 still rang 2 us after enable.
XCd d0 vss cap_cmim w=36.5u l=36.5u

* cascode gate 0.15 V below a diode of the cascodes' size, so both mirror halves keep their
* drains at the same level and the feed does not follow the supply
XPK pe pe ps vdd sg13_lv_pmos w=32u l=0.5u ng=4
* opens while powered down, so that XKP holds pk low without drawing current
XPS ps z vdd vdd sg13_lv_pmos w=4u l=0.13u
XRK pe pk vss rppd w=0.5u l=60u
XNK pk ib vss vss sg13_lv_nmos w=4u l=2u ng=2

* input coupling, 100 ns
* AC coupling keeps the shaper's DC offset, 3 mV sigma after its four stages, off the limiting pair
XCip inp gp cap_cmim w=36.5u l=36.5u
XCin inn gn cap_cmim w=36.5u l=36.5u
XRip gp vlb vss rppd w=0.5u l=96u
XRin gn vlb vss rppd w=0.5u l=96u

* gate and cascode bias: 10 uA down a ladder from a diode
* Every level is taken from vss, so the first pair's tail and the second tail's cascode keep
* their drain voltages while the supply moves. The sink is cascoded so that the ladder current
* does not follow the supply either.
XPL pl pr vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XPLk vcg pk pl vdd sg13_lv_pmos w=32u l=0.5u ng=4
* vcg near 0.8 V, 0.2 V above vlb
XRb vcg vlb vss rppd w=0.5u l=34u
* vlb near 0.6 V
XRb2 vlb vlr vss rppd w=0.5u l=28u
XMBd vlr vlr vss vss sg13_lv_nmos w=2u l=1u ng=1
XCb vlb vss cap_cmim w=20u l=20u
XCg vcg vss cap_cmim w=10u l=10u

* first stage
* 60 uA tail, six times the master
XT1 t1 g0 vss vss sg13_lv_nmos w=24u l=2u ng=12
* 72 um2, 1.5 times the former pair, for a smaller offset and its drift
XM1 c1n gp t1 vss sg13_lv_nmos w=72u l=1u ng=9
XM2 c1p gn t1 vss sg13_lv_nmos w=72u l=1u ng=9
* The cascodes hold the pair's drains near 0.55 V. Without them the pair's output resistance,
* about 35 kohm against the 6.3 kohm loads, moved the gain by 5% over 1.08 to 1.32 V.
XK1 d1n vcg c1n vss sg13_lv_nmos w=96u l=0.6u ng=4
XK2 d1p vcg c1p vss sg13_lv_nmos w=96u l=0.6u ng=4
* 6.3 kohm for a stage gain of 4, 2 um wide so the loads match to 0.3 mV at the input
XR1 vdd d1n vss rppd w=2u l=48u
XR2 vdd d1p vss rppd w=2u l=48u

* second stage
* 240 uA tail, 24 times the master, to drive the coupling capacitors
* Its source follows the supply with the first stage's loads, so the tail is cascoded from vlb;
* alone it moved 12% over 1.08 to 1.32 V.
XT2 t2c g0 vss vss sg13_lv_nmos w=96u l=2u ng=48
XT2k t2 vlb t2c vss sg13_lv_nmos w=96u l=0.3u ng=8
* 18 um2 so the second pair adds 0.5 mV at the input
XM3 outn d1p t2 vss sg13_lv_nmos w=36u l=0.5u ng=6
XM4 outp d1n t2 vss sg13_lv_nmos w=36u l=0.5u ng=6
* 1.9 kohm for a stage gain of 2.3, 0.45 V limited swing
XR3 vdd outn vss rppd w=1u l=7u
XR4 vdd outp vss rppd w=1u l=7u

* wire loads
Xw1 d1n vss cparasitic c=5f
Xw2 d1p vss cparasitic c=5f
Xw3 outn vss cparasitic c=10f
Xw4 outp vss cparasitic c=10f
Xw5 c1n vss cparasitic c=5f
Xw6 c1p vss cparasitic c=5f
.ends
