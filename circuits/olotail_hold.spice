* olotail hold
.subckt olotail_hold vdd vss en rdy in_a in_b pre_a pre_b da db over

* release only once en and rdy are both high
XMa1 hold en vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand gate
XMa2 hold rdy vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand gate
XMa3 hold en nx vss sg13_lv_nmos w=1u l=0.13u $ series pair, twice the pmos strength
XMa4 nx rdy vss vss sg13_lv_nmos w=1u l=0.13u $ series pair
XMb1 run hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMb2 run hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* replica of the input device
XMf vf run vdd vdd sg13_lv_pmos w=1u l=0.13u $ switches the feed off while the channel runs
XRf vf vh vss rppd w=0.5u l=300u $ 156 kohm, 4 to 7 uA from vdd
XMr vh vh vss vss sg13_lv_nmos w=4u l=0.13u $ one 4u finger at 5 uA sits within 15 mV of a 10u finger at 2 uA/um

* switches
XMsa in_a hold vh vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width, 0.3 fC at release
XMsb in_b hold vh vss sg13_lv_nmos w=0.3u l=0.13u $ as XMsa
XMpa pre_a hold vh vss sg13_lv_nmos w=0.3u l=0.13u $ as XMsa
XMpb pre_b hold vh vss sg13_lv_nmos w=0.3u l=0.13u $ as XMsa

* preamp output level
* 480 kohm from each input to vss draws its current from the output through Rf, so each output
* rests 21% above its input and the cascode gains that much room. A resistor's noise current is
* a fifth of Rf's, where a MOS sink of the same current doubled the parallel noise.
XRla in_a vss vss rppd w=0.5u l=940u $ 4.8 times Rf
XRlb in_b vss vss rppd w=0.5u l=940u $ as XRla

* range sense
* The input drain da sits near 0.25 V while the loop is closed and leaves for the rail once the
* preamp output saturates, so a plain inverter near vdd/2 tells an overload at every corner.
XMo1 ovb da vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMo2 ovb da vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
* same gate load on db, so both input drains stay alike
XMo3 ovd db vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMo1
XMo4 ovd db vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMo2
* over is high while running and overloaded
XMo5 over ovb nv vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMo6 nv hold vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMo7 over ovb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMo8 over hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate

* reset pulse
* The reset runs for about 40 ns from the rising edge of over, not for as long as over is high.
* A reset held by da would close a loop through the preamp that leaves the operating point no
* path to converge at ss and 1.32 V; at dc the pulse is low whatever over is.
XMd1 ovn over vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMd2 ovn over vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XRd ovn dl vss rppd w=0.5u l=392u $ 200 kohm
XCd dl vss cap_cmim w=14u l=14u $ 0.29 pF, about 40 ns to the inverter's threshold
XMd3 odl dl vdd vdd sg13_lv_pmos w=1u l=0.5u $ long enough to limit the crowbar current on the slow edge
XMd4 odl dl vss vss sg13_lv_nmos w=0.5u l=0.5u $ as XMd3
XMd5 rst ovn nr vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMd6 nr odl vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMd7 rst ovn vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMd8 rst odl vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate

* overload reset
* Shorting the feedback network lets the preamp's own output current clear the charge, about
* 25 ns for 10 pC, where Rf alone takes microseconds and the output rests on the rail meanwhile.
* Side B switches with side A, so the two charge injections meet the shaper as common mode.
XMra pre_a rst in_a vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 0.5 kohm at ss_cold against the preamp's 0.4 mA
XMrb pre_b rst in_b vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as XMra

* estimated wire loads
Xwvh vh vss cparasitic c=5f
Xwho hold vss cparasitic c=5f
Xwov over vss cparasitic c=10f
.ends olotail_hold
