* olotail line driver

.subckt olotail_driver vdd vss ib en inp inn outp outn vmid

* bias master
* 20 uA from the bias block, 1.25 times the constant-gm current less a quarter of Vgs/R, so the pairs'
* gm follows 1/R of the rppd degeneration and the gain is a resistor ratio
XMb ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2

* transconductor
* 0.4 mA a side, 20x the master
XTa sa ib vss vss sg13_lv_nmos w=80u l=1u ng=40
XTb sb ib vss vss sg13_lv_nmos w=80u l=1u ng=40
* 200 um at 0.4 mA, so 2/gm, the part of the degeneration that bends, stays small
XMa da inp sa vss sg13_lv_nmos w=200u l=0.2u ng=20
XMb2 db inn sb vss sg13_lv_nmos w=200u l=0.2u ng=20
* 0.81 kohm for a gain of 2.3 with the copies' output resistance; 300 fC steers about half of 0.4 mA
XRdeg sa sb vss rppd w=1u l=2.92u

* PMOS mirror masters
* 0.7 um and wide: the copies keep both their output resistance and a Vdsat near 0.2 V, so an
* output can swing 0.3 V at 1.08 V
XPa da da vdd vdd sg13_lv_pmos w=420u l=0.7u ng=42
XPb db db vdd vdd sg13_lv_pmos w=420u l=0.7u ng=42

* positive copies, 2x, into the outputs
* da carries the current of inp, so its copy sources into outp
XPap outp da vdd vdd sg13_lv_pmos w=840u l=0.7u ng=84
XPbn outn db vdd vdd sg13_lv_pmos w=840u l=0.7u ng=84

* negative copies through NMOS mirrors, so each output's standing current cancels
XPat na da vdd vdd sg13_lv_pmos w=420u l=0.7u ng=42
XPbt nb db vdd vdd sg13_lv_pmos w=420u l=0.7u ng=42
XNa na na vss vss sg13_lv_nmos w=140u l=0.7u ng=14
XNb nb nb vss vss sg13_lv_nmos w=140u l=0.7u ng=14
XNan outn na vss vss sg13_lv_nmos w=280u l=0.7u ng=28
XNbp outp nb vss vss sg13_lv_nmos w=280u l=0.7u ng=28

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
