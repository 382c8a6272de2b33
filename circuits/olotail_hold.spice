* olotail hold
.subckt olotail_hold vdd vss en rdy ib in_a in_b pre_a pre_b da db over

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

* sense bias
* a gate tap on the preamp's 10 uA master, so the sense currents follow the booster's
XMq0 qp ib vss vss sg13_lv_nmos w=1u l=4u $ a sixteenth of the master's W/L, 0.6 uA
XMq1 qp qp vdd vdd sg13_lv_pmos w=1u l=1u
XMq2 sp qp vdd vdd sg13_lv_pmos w=1u l=1u $ pull-up of side A's replica
XMq3 sq qp vdd vdd sg13_lv_pmos w=1u l=1u $ as XMq2, side B

* negative overload
* The input drain da sits near 0.25 V while the loop is closed and rises to the rail once a
* negative charge saturates the output, so an inverter near vdd/2 flags it at every corner.
XMo1 ovb da vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMo2 ovb da vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMo3 ovd db vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMo1, same load on db
XMo4 ovd db vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMo2

* positive overload
* A positive charge takes da towards ground, but da rests anywhere from 0.18 to 0.33 V over
* the corners, so a level on da cannot tell it. The replica below is a slice of the booster
* with its gate on da, against a fifth of the current it carries at rest. It trips only once
* the booster's load has run into the rail and da falls some 50 mV, which is the regulated
* cascode giving up, whatever da's resting level.
XMs1 sp da vss vss sg13_lv_nmos w=5u l=1u $ a slice of the booster, 5 uA at rest against 0.9 uA
XMs2 sq db vss vss sg13_lv_nmos w=5u l=1u $ as XMs1, same load on db
XMs3 spb sp vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMs4 spb sp vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMs5 sqb sq vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMs3
XMs6 sqb sq vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMs4
* hold the replicas' outputs low while held, when their bias is off
XMs7 sp hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs8 sq hold vss vss sg13_lv_nmos w=0.5u l=0.13u
* The end of a negative overload leaves the booster's output on the ground rail for a few ns,
* and da dips meanwhile (to 0.04 V at ss_cold) with the output high. Blank the positive sense
* while da is high and for about 15 ns after, so that dip does not start a reset.
XMk1 bk ovb vdd vdd sg13_lv_pmos w=1u l=0.13u $ lifts bk while da is high
XRk bk vss vss rppd w=0.5u l=192u $ 100 kohm
XCk bk vss cap_cmim w=10u l=10u $ 0.15 pF, about 15 ns down to the blanking device's threshold
XMk2 sp bk vss vss sg13_lv_nmos w=0.5u l=0.13u

* overload flag
* over is high while running and overloaded of either sign: nor of hold and (ovb and spb)
XMo5 over hold np vdd sg13_lv_pmos w=2u l=0.13u $ series pair
XMo6 np ovb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo7 np spb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo8 over hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo9 over ovb nn vss sg13_lv_nmos w=1u l=0.13u $ series pair
XMo10 nn spb vss vss sg13_lv_nmos w=1u l=0.13u

* reset pulse
* The reset runs from the rising edge of over until over falls, for at most about 250 ns.
* It must stay a pulse: a reset held by the flag alone closes a loop through the preamp that
* leaves the operating point no path to converge at ss and 1.32 V, and at dc rst is low
* whatever over is. dl is lifted straight back while over is low, so the next overload
* finds the pulse armed however soon it comes.
XMd1 ovn over vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMd2 ovn over vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XRd ovn dl vss rppd w=0.5u l=784u $ 400 kohm
XCd dl vss cap_cmim w=24u l=24u $ 0.87 pF, about 250 ns to the inverter's threshold
XMd9 dl over vdd vdd sg13_lv_pmos w=1u l=0.13u $ re-arm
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
* Each sign has its own switch, and each switch clamps. A negative overload takes the input
* below ground, and an NMOS switch dragged the output down with it (-0.37 V at 20 pC). The
* PMOS switch stops conducting about a threshold above ground, so the output stays near its
* resting level. A positive overload leaves the input above its level and the output near
* ground, where the NMOS switch conducts well and cannot pull the output lower.
XMd10 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XMd11 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
* gate of the negative switches, low while rst is high and da is high
XMg1 gq rstb vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMg2 gpn ovb gq vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMg3 gpn rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMg4 gpn ovb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMg5 gp gpn vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both PMOS gates
XMg6 gp gpn vss vss sg13_lv_nmos w=1u l=0.13u
* gate of the positive switches, high while rst is high and da has fallen
XMg7 gn rstb gr vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMg8 gr spb vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor gate, series pair
XMg9 gn rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMg10 gn spb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor gate
XMra pre_a gp in_a vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ 0.5 kohm at ss_cold against the preamp's 0.4 mA
XMrb pre_b gp in_b vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as XMra
* about 1 kohm, so the input is not carried far past its level in the gate delay at the end
XMna pre_a gn in_a vss sg13_lv_nmos w=2u l=0.13u
XMnb pre_b gn in_b vss sg13_lv_nmos w=2u l=0.13u $ as XMna

* estimated wire loads
Xwvh vh vss cparasitic c=5f
Xwho hold vss cparasitic c=5f
Xwov over vss cparasitic c=10f
.ends olotail_hold
