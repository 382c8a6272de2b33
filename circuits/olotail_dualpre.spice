* olotail dual preamplifier

.subckt olotail_dualpre vdd vss ib en in_a in_b fb_a fb_b pre_a pre_b

* bias master
* 10 uA from the bias block lands here
XMn0 ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1
* 6x copy feeds the PMOS master, so the 1:20 main mirror sees a quiet 60 uA and sets 1.2 mA
XMn1 pm ib vss vss sg13_lv_nmos w=24u l=1u ng=6
* 1/20 of the main source, same 10 um fingers
XMp0 pm pm ps0 vdd sg13_lv_pmos w=40u l=0.5u ng=4
* 1 kohm matches the main sources' 50 ohm at 1/20 of the current
XRp0 vdd ps0 vss rppd w=2u l=7.7u
* gate filter, about 20 ns, keeps the mirror's noise out of the shaping band
XRfil pm vbp vss rppd w=0.5u l=67u
XCfil vbp vdd cap_cmim w=20u l=20u

* power-down clamps on the PMOS gates, so the 1.6 mm of PMOS does not leak at 85 C
XMcl vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcm pm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cascode amplifier loads
* 120 uA copies of the main source at 1/10
XMla vcna vbp pla vdd sg13_lv_pmos w=80u l=0.5u ng=8
XRla vdd pla vss rppd w=4u l=7.7u
XMlb vcnb vbp plb vdd sg13_lv_pmos w=80u l=0.5u ng=8
XRlb vdd plb vss rppd w=4u l=7.7u

* PMOS cascode gate
* replica of the PMOS cascode below 0.22 V of rppd, room for the source and its degeneration
* 10 uA at the cascode's own density
XMn3 vcp ib vss vss sg13_lv_nmos w=4u l=1u ng=1
XMp3 vcp vcp pcr vdd sg13_lv_pmos w=6u l=0.4u ng=1
XRcp vdd pcr vss rppd w=0.5u l=42u

* side A, detector
* 500 um in 50 fingers at 1.2 mA: gm about 23 mS in moderate inversion, Cgs near a twentieth of the detector
XM1a da in_a vss vss sg13_lv_nmos w=500u l=0.13u ng=50
* cascode, Vdsat about 0.14 V at 1.2 mA
XM2a pre_a vcna da vss sg13_lv_nmos w=300u l=0.13u ng=30
* regulated cascode: the input device's gm ro is only about 12, so an amplifier holds its drain
* near 0.25 V (weak inversion at 0.6 uA/um, 1 um long for gain) and lifts the open-loop gain to about 880.
* 120 uA keeps its noise, which reaches the output through the input device's ro, near a tenth of the input's
XMxa vcna da vss vss sg13_lv_nmos w=200u l=1u ng=20
* 50 ohm degeneration cuts the PMOS noise current and raises its output resistance
XRsa vdd psa vss rppd w=40u l=7.7u
XM3a ca vbp psa vdd sg13_lv_pmos w=800u l=0.5u ng=80
* 600 um keeps Vdsat near 0.15 V, so the output can rise 0.26 V at ss_cold
XM4a pre_a vcp ca vdd sg13_lv_pmos w=600u l=0.4u ng=60
* feedback, tau_f = 100 ns: 100 kohm rppd parallel 1 pF cmim
XRfa pre_a fb_a vss rppd w=0.5u l=192u
XCfa pre_a fb_a cap_cmim w=25.8u l=25.8u

* side B, dummy
XM1b db in_b vss vss sg13_lv_nmos w=500u l=0.13u ng=50
XM2b pre_b vcnb db vss sg13_lv_nmos w=300u l=0.13u ng=30
XMxb vcnb db vss vss sg13_lv_nmos w=200u l=1u ng=20
XRsb vdd psb vss rppd w=40u l=7.7u
XM3b cb vbp psb vdd sg13_lv_pmos w=800u l=0.5u ng=80
XM4b pre_b vcp cb vdd sg13_lv_pmos w=600u l=0.4u ng=60
XRfb pre_b fb_b vss rppd w=0.5u l=192u
XCfb pre_b fb_b cap_cmim w=25.8u l=25.8u

* wire estimates
Xw1 in_a vss cparasitic c=40f
Xw2 in_b vss cparasitic c=40f
Xw3 pre_a vss cparasitic c=20f
Xw4 pre_b vss cparasitic c=20f
Xw5 da vss cparasitic c=15f
Xw6 db vss cparasitic c=15f
Xw7 vcna vss cparasitic c=10f
Xw8 vcnb vss cparasitic c=10f
.ends olotail_dualpre
