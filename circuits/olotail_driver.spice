* olotail line driver

.subckt olotail_driver vdd vss ib en inp inn outp outn vmid

* bias master
* 10 uA from the bias block
XMb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1

* transconductor
* 0.4 mA a side, 40x the master
XTa sa ib vss vss sg13_lv_nmos w=80u l=1u ng=40
XTb sb ib vss vss sg13_lv_nmos w=80u l=1u ng=40
* 100 um at 0.4 mA, gm about 5 mS, so 2/gm is a small part of the degeneration
XMa da inp sa vss sg13_lv_nmos w=100u l=0.2u ng=10
XMb2 db inn sb vss sg13_lv_nmos w=100u l=0.2u ng=10
* 1.15 kohm: gain 2 x 2 x 500 ohm over (Rdeg + 2/gm) is 2, and 0.3 V in steers 0.19 of 0.4 mA
XRdeg sa sb vss rppd w=1u l=4.4u

* PMOS mirror masters
* L = 0.5 um keeps the 2x copies accurate over the 0.3 V output swing
XPa da da vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XPb db db vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8

* positive copies, 2x, into the outputs
* da carries the current of inp, so its copy sources into outp
XPap outp da vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XPbn outn db vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16

* negative copies through NMOS mirrors, so each output's standing current cancels
XPat na da vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XPbt nb db vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XNa na na vss vss sg13_lv_nmos w=40u l=0.5u ng=4
XNb nb nb vss vss sg13_lv_nmos w=40u l=0.5u ng=4
XNan outn na vss vss sg13_lv_nmos w=80u l=0.5u ng=8
XNbp outp nb vss vss sg13_lv_nmos w=80u l=0.5u ng=8

* power-down clamps, so the wide mirrors do not leak into the loads at 85 C
XCi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XCi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XCpa da en vdd vdd sg13_lv_pmos w=1u l=0.13u
XCpb db en vdd vdd sg13_lv_pmos w=1u l=0.13u
XCna na enb vss vss sg13_lv_nmos w=1u l=0.13u
XCnb nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* on-chip loads to the mid-supply bus, 2 x 1 kohm each
XRlp1 outp vmid vss rppd w=2u l=7.5u
XRlp2 outp vmid vss rppd w=2u l=7.5u
XRln1 outn vmid vss rppd w=2u l=7.5u
XRln2 outn vmid vss rppd w=2u l=7.5u

* wire estimates
Xw1 inp vss cparasitic c=5f
Xw2 inn vss cparasitic c=5f
Xw3 outp vss cparasitic c=20f
Xw4 outn vss cparasitic c=20f
.ends olotail_driver
