* olotail hold
.subckt olotail_hold vdd vss en rdy in_a in_b pre_a pre_b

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

* estimated wire loads
Xwvh vh vss cparasitic c=5f
Xwho hold vss cparasitic c=5f
.ends olotail_hold
