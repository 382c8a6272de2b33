* olotail tail-cancelling shaper

.subckt olotail_shaper vdd vss ib en pre_a pre_b outp outn

* bias master and gate bias
* 10 uA from the bias block, 2 um fingers like every tail
XMn0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn1 pg ib vss vss sg13_lv_nmos w=2u l=1u ng=1
XMp0 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1 vgb pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* gate bias near 0.7 V: Vgs plus 10 uA on 35 kohm
XMn2 vgr vgr vgs vss sg13_lv_nmos w=2u l=1u ng=1
* opens the gate-bias path while powered down, so the held preamp outputs feed nothing
XMen2 vgs en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRgb vgb vgr vss rppd w=0.5u l=67u
* 0.6 pF holds the gate bias against the networks' kickback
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

* four real poles, 2.33 kohm on 2 x 0.41 pF plus gates and junctions, about 2.6 ns (fit 2.96 ns);
* they are faster than the fit because the driver's 500 ohm and 3 pF output pole joins them

* stage 1
* one tail keeps its noise common; 60 um at 0.19 mA is weak inversion, so gm follows the constant-gm bias
XM1p y1n g1p s1p vss sg13_lv_nmos w=60u l=0.2u ng=6
XM1n y1p g1n s1n vss sg13_lv_nmos w=60u l=0.2u ng=6
* 730 ohm a side for a gain near 2.3 with the 2.33 kohm loads
XRs1p s1p s1 vss rppd w=1u l=2.8u
XRs1n s1n s1 vss rppd w=1u l=2.8u
* 0.38 mA, 30x the master
XT1 s1 ib vss vss sg13_lv_nmos w=60u l=1u ng=6
* 2.33 kohm, 0.44 V of drop at 0.19 mA keeps the next gates near 0.76 V at tt
XRl1p vdd y1p vss rppd w=0.5u l=4.48u
XRl1n vdd y1n vss rppd w=0.5u l=4.48u
* 0.41 pF across the outputs sets the pole with the loads and the next gates
XCl1 y1p y1n cap_cmim w=16.5u l=16.5u

* stage 2
XM2p y2n y1p s2p vss sg13_lv_nmos w=60u l=0.2u ng=6
XM2n y2p y1n s2n vss sg13_lv_nmos w=60u l=0.2u ng=6
* 1.5 kohm across split tails for a gain near 1.8
XRs2 s2p s2n vss rppd w=0.5u l=2.9u
* 0.19 mA each, 15x the master
XT2p s2p ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XT2n s2n ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XRl2p vdd y2p vss rppd w=0.5u l=4.48u
XRl2n vdd y2n vss rppd w=0.5u l=4.48u
XCl2 y2p y2n cap_cmim w=16.5u l=16.5u

* stage 3
XM3p y3n y2p s3p vss sg13_lv_nmos w=60u l=0.2u ng=6
XM3n y3p y2n s3n vss sg13_lv_nmos w=60u l=0.2u ng=6
XRs3 s3p s3n vss rppd w=0.5u l=2.9u
XT3p s3p ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XT3n s3n ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XRl3p vdd y3p vss rppd w=0.5u l=4.48u
XRl3n vdd y3n vss rppd w=0.5u l=4.48u
XCl3 y3p y3n cap_cmim w=16.5u l=16.5u

* stage 4
XM4p y4n y3p s4p vss sg13_lv_nmos w=60u l=0.2u ng=6
XM4n y4p y3n s4n vss sg13_lv_nmos w=60u l=0.2u ng=6
XRs4 s4p s4n vss rppd w=0.5u l=2.9u
XT4p s4p ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XT4n s4n ib vss vss sg13_lv_nmos w=30u l=1u ng=3
XRl4p vd4 y4p vss rppd w=0.5u l=4.48u
XRl4n vd4 y4n vss rppd w=0.5u l=4.48u
* header, 25 ohm: stops the 50 kohm doublet path from vdd while powered down
XMh4 vd4 enb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XCl4 y4p y4n cap_cmim w=16.5u l=16.5u

* ion-tail doublet; its DC gain of 0.05 also keeps the stage offsets off the output.
* It sits last because its output node's kT/C noise needs the full signal; 1 pF with 2.4 kohm to the bias
* zero Rz2 C2 = 48 ns (fit 45.0 ns, lengthened on transistors for the preamp's own rise),
* pole 2.7 ns with the driver and limiter gates (fit 2.72 ns)
XC2p y4p outp cap_cmim w=25.8u l=25.8u
XRz2p y4p outp vss rppd w=0.5u l=92u
XRg2p outp vgb vss rppd w=0.5u l=4.6u
XC2n y4n outn cap_cmim w=25.8u l=25.8u
XRz2n y4n outn vss rppd w=0.5u l=92u
XRg2n outn vgb vss rppd w=0.5u l=4.6u

* wire estimates
Xw1 g1p vss cparasitic c=10f
Xw2 g1n vss cparasitic c=10f
Xw3 outp vss cparasitic c=15f
Xw4 outn vss cparasitic c=15f
.ends olotail_shaper
