* olotail test-charge injector
.subckt olotail_inject vdd vss inj_en tp in

* enable
XMi1 enb inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMi2 enb inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* tp reaches the capacitor only while inj_en is high, otherwise the drive plate sits at vss
XMt1 tp inj_en drv vss sg13_lv_nmos w=2u l=0.13u $ transmission gate, 300 ohm keeps the 50 fF edge under 0.1 ns
XMt2 tp enb drv vdd sg13_lv_pmos w=4u l=0.13u $ pmos half, passes steps above 0.6 V
XMt3 drv enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the drive plate at vss

* two 100 fF plates in series make 50 fF, so a 100 mV step injects 5 fC
XCa in mid cap_cmim w=8.2u l=8.2u $ 100 fF, top plate on the input
XCb mid drv cap_cmim w=8.2u l=8.2u $ 100 fF, equal to XCa
XMk mid vss vss vss sg13_lv_nmos w=0.15u l=1u $ off device, giga-ohm leakage path so the floating middle plate has a dc level

* estimated wire loads
Xwd drv vss cparasitic c=3f
Xwm mid vss cparasitic c=1f
.ends olotail_inject
