* olotail tail-cancelling shaper

.subckt olotail_shaper vdd vss ib ib3 en pre_a pre_b outp outn

* bias masters
* Stage 1's split tails copy a degenerated master on the 20 uA at ib, which comes straight from
* the bias block's cascoded outputs: a PMOS turnaround here moved the tails 9% over the supply.
XMn3 ib ib nm vss sg13_lv_nmos w=8u l=1u ng=2
XRn3 nm vss vss rppd w=0.5u l=14.4u
* stages 2 and 3 copy the 20 uA at ib3 plain, since their single tails only add common-mode noise
XMn4 ib3 ib3 vss vss sg13_lv_nmos w=8u l=1u ng=2
* a half copy, 10 uA, feeds the PMOS master of the gate bias
XMn1 pg ib3 vss vss sg13_lv_nmos w=4u l=1u ng=1
XMp0 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* power-down clamps on both masters, so the wide tails do not leak at 85 C
XEi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XEi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XEc1 ib enb vss vss sg13_lv_nmos w=1u l=0.13u
XEc3 ib3 enb vss vss sg13_lv_nmos w=1u l=0.13u

* stage 1 gate bias
* 30 uA through about 0.4 V over a replica of the stage 1 input device at its current density,
* so the split tails below keep 0.35 V; 6 uA of it leaks through Rg1 and Rz1 into the preamps
XMp1 vgb pg vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XRgb vgb vgr vss rppd w=0.5u l=33u
XMn2 vgr vgr vgs vss sg13_lv_nmos w=6u l=0.2u ng=3
* opens the gate-bias path while powered down, so the held preamp outputs feed nothing
XMen2 vgs en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCgb vgb vss cap_cmim w=20u l=20u

* first pole-zero network
* zero Rz1 C1 = 102 ns on the preamp's Rf (Cf + Cin/(A+1)), pole 20 ns with the gate load (fit 20.0 ns).
* 1 pF keeps the kT/C noise of the gate node near 600 e and loads the preamp with 22 kohm at most
XC1a pre_a g1p cap_cmim w=25.8u l=25.8u
XRz1a pre_a g1p vss rppd w=0.5u l=196u
XRg1a g1p vgb vss rppd w=0.5u l=43.5u
XC1b pre_b g1n cap_cmim w=25.8u l=25.8u
XRz1b pre_b g1n vss rppd w=0.5u l=196u
XRg1b g1n vgb vss rppd w=0.5u l=43.5u

* stage 1, ion-tail doublet
* The doublet is the stage's degeneration, so this stage and all after it carry the cancelled
* pulse. R1 = 15.4 kohm in parallel with R2 = 0.38 kohm plus C2 = 4.5 pF between the sources:
* zero C2 (R1 + R2) = 72 ns, pole near 3 ns with 2/gm, HF gain 2.1; the values were tuned on
* the tail testbench over the three corners. Split tails keep R1 free of bias current, and
* their 0.15 V of degeneration halves the tails' noise, which R1 passes differentially.
* 160 um pairs lower 2/gm, the part of the degeneration that bends, for 100 fC at ff_hot.
XM1p y1n g1p s1p vss sg13_lv_nmos w=160u l=0.2u ng=16
XM1n y1p g1n s1n vss sg13_lv_nmos w=160u l=0.2u ng=16
XR1 s1p s1n vss rppd w=0.5u l=30u
XR2p s1p d1p vss rppd w=4u l=2.7u
XC2 d1p d1n cap_cmim w=55u l=55u
XR2n d1n s1n vss rppd w=4u l=2.7u
XT1p s1p ib t1p vss sg13_lv_nmos w=160u l=1u ng=40
XRt1p t1p vss vss rppd w=4u l=5.77u
XT1n s1n ib t1n vss sg13_lv_nmos w=160u l=1u ng=40
XRt1n t1n vss vss rppd w=4u l=5.77u
* 743 ohm loads, 0.3 V of drop, with 1.1 pF across for the first real pole
XRl1p vdd y1p vss rppd w=2u l=5.48u
XRl1n vdd y1n vss rppd w=2u l=5.48u
XCl1 y1p y1n cap_cmim w=27u l=27u

* stage 2
* one tail keeps its noise common; 350 ohm a side for a gain near 2.4, and 0.25 mA a side
* on 1.2 kohm, 0.3 V of drop
XM2p y2n y1p s2p vss sg13_lv_nmos w=80u l=0.2u ng=8
XM2n y2p y1n s2n vss sg13_lv_nmos w=80u l=0.2u ng=8
XRs2p s2p t2 vss rppd w=2u l=2.7u
XRs2n s2n t2 vss rppd w=2u l=2.7u
XT2 t2 ib3 vss vss sg13_lv_nmos w=200u l=1u ng=50
XRl2p vdd y2p vss rppd w=1u l=4.62u
XRl2n vdd y2n vss rppd w=1u l=4.62u
XCl2 y2p y2n cap_cmim w=12u l=12u

* stage 3
* 0.3 mA a side at tt on 1.1 kohm puts the output 0.33 V below vdd. The constant-gm current
* grows with temperature, so at ff_hot the drop reaches 0.44 V and this pair leaves saturation
* near 300 fC (margins testbench); 160 um pairs for the same reason as stage 1
XM3p y3n y2p s3p vss sg13_lv_nmos w=160u l=0.2u ng=16
XM3n y3p y2n s3n vss sg13_lv_nmos w=160u l=0.2u ng=16
XRs3p s3p t3 vss rppd w=2u l=2.46u
XRs3n s3n t3 vss rppd w=2u l=2.46u
XT3 t3 ib3 vss vss sg13_lv_nmos w=240u l=1u ng=60
XRl3p vdd y3p vss rppd w=1u l=4.23u
XRl3n vdd y3n vss rppd w=1u l=4.23u
XCl3 y3p y3n cap_cmim w=12u l=12u

* last real pole, passive
* 1 kohm into the driver's and limiter's gates with a cap across them adds the fourth pole
* without a fourth stage's noise and power
XRop y3p outp vss rppd w=1u l=3.85u
XRon y3n outn vss rppd w=1u l=3.85u
XCo outp outn cap_cmim w=24u l=24u

* wire estimates
Xw1 g1p vss cparasitic c=10f
Xw2 g1n vss cparasitic c=10f
Xw3 outp vss cparasitic c=15f
Xw4 outn vss cparasitic c=15f
.ends olotail_shaper
