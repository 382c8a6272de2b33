* olotail dual preamplifier

.subckt olotail_dualpre vdd vss ib en in_a in_b fb_a fb_b pre_a pre_b da db

* bias masters
* 10 uA from the bias block, 6x copies into the two PMOS masters
XMn0 ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1
XMn1 pm ib vss vss sg13_lv_nmos w=24u l=1u ng=6
XMn2 bm ib vss vss sg13_lv_nmos w=24u l=1u ng=6
* output-source master, 60 uA on four 10 um fingers, 50 mV on its degeneration like the copies;
* more would cut the output source's noise but leave the booster loads in triode at ss_cold
XMp0 pm pm ps0 vdd sg13_lv_pmos w=40u l=1u ng=4
XRp0 vdd ps0 vss rppd w=1u l=3.35u
* bleed master, 0.3 V of degeneration: the bleed's drain sits near 0.3 V, so it can spend the
* headroom on a large resistor, whose noise is a fifth of a plain source's
XMp1 bm bm ps1 vdd sg13_lv_pmos w=40u l=1u ng=4
XRp1 vdd ps1 vss rppd w=1u l=19.2u
* gate decoupling: the output sources' Cgd couples the output onto pm, and a soft pm line
* turns that into a slow output conductance inside the shaping band
XCpm pm vdd cap_cmim w=40u l=40u
XCbm bm vdd cap_cmim w=20u l=20u

* power-down clamps
XMcl bm en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcm pm en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* booster loads, 60 uA
XMla vcna pm pla vdd sg13_lv_pmos w=40u l=1u ng=4
XRla vdd pla vss rppd w=1u l=3.35u
XMlb vcnb pm plb vdd sg13_lv_pmos w=40u l=1u ng=4
XRlb vdd plb vss rppd w=1u l=3.35u

* side A, detector
* 500 um in 50 fingers at 1.2 mA: gm about 23 mS in moderate inversion, Cgs near a twentieth of the detector
XM1a da in_a vss vss sg13_lv_nmos w=500u l=0.13u ng=50
* grounded dummy fingers at both ends of the interdigitated input array
XMd1 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=1
XMd2 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=1
* bleed, 0.78 mA into the input drain: the output branch carries only 0.42 mA, so its PMOS
* source needs one Vdsat and 50 mV, and the output can rise 0.3 V at ss_cold above its level
XRba vdd pba vss rppd w=13u l=19.2u
XMba da bm pba vdd sg13_lv_pmos w=520u l=1u ng=52
* regulated cascode at 0.42 mA
XM2a pre_a vcna da vss sg13_lv_nmos w=250u l=0.13u ng=25
* booster holds da near 0.25 V with a gain of about 35, flat to 10 MHz and crossing
* unity above the preamp loop's crossover, so the output settles with no slow term.
* Its noise reaches the output through the input device's 0.5 kohm ro, at 60 uA about a
* seventh of the input device's
XMxa vcna da vss vss sg13_lv_nmos w=66.5u l=1u ng=7
* output source, 0.42 mA, 28x the master
XRsa vdd psa vss rppd w=7u l=3.35u
XM3a pre_a pm psa vdd sg13_lv_pmos w=280u l=1u ng=28
* feedback, tau_f = 100 ns: 100 kohm rppd parallel 1 pF cmim, the top plate on the feedback node
* so that the bottom plate's capacitance to the substrate loads the output
XRfa pre_a fb_a vss rppd w=0.5u l=192u
XCfa fb_a pre_a cap_cmim w=25.8u l=25.8u

* side B, dummy
XM1b db in_b vss vss sg13_lv_nmos w=500u l=0.13u ng=50
XRbb vdd pbb vss rppd w=13u l=19.2u
XMbb db bm pbb vdd sg13_lv_pmos w=520u l=1u ng=52
XM2b pre_b vcnb db vss sg13_lv_nmos w=250u l=0.13u ng=25
XMxb vcnb db vss vss sg13_lv_nmos w=66.5u l=1u ng=7
XRsb vdd psb vss rppd w=7u l=3.35u
XM3b pre_b pm psb vdd sg13_lv_pmos w=280u l=1u ng=28
XRfb pre_b fb_b vss rppd w=0.5u l=192u
XCfb fb_b pre_b cap_cmim w=25.8u l=25.8u

.ends olotail_dualpre
