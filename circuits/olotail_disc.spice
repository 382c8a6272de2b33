* olotail discriminator
.subckt olotail_disc vdd vss ib en inp inn ithr over hit

* bias master and pmos reference
* 2u by 2u fingers, 10 uA
XMB ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2
XMB2 pb ib vss vss sg13_lv_nmos w=4u l=2u ng=2
XPB pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* input bias node
* A pmos replica sets the comparator inputs, so the preamplifier tail keeps 0.25 V at every corner.
* 75 kohm, 0.37 V at 5 uA, so the tail keeps its saturation where the bias falls to 0.65x at ss_cold
XRV vdd x vss rppd w=0.5u l=144u
* pair current density, 1 uA per square
XPV vb vb x x sg13_lv_pmos w=2.5u l=0.5u
* 5 uA sink
XNV vb ib vss vss sg13_lv_nmos w=2u l=2u

* coupling
* 0.4 pF, small enough for the limiter's 2 kohm outputs
XC1 inp cp cap_cmim w=16.3u l=16.3u
XC2 inn ithr cap_cmim w=16.3u l=16.3u
* 73 kohm for 30 ns with 0.4 pF
XR1 cp vb vss rppd w=0.5u l=144u
XR2 ithr vb vss rppd w=0.5u l=144u
Xw1 inp vss cparasitic c=5f
Xw2 inn vss cparasitic c=5f
Xw3 cp vss cparasitic c=5f
Xw4 ithr vss cparasitic c=5f

* preamplifier
* 80 uA tail
XPT0 t0 pb vdd vdd sg13_lv_pmos w=64u l=1u ng=32
* 19.6 um2, twice the former pair, for 0.7 mV of offset and less of its drift; W/L 40 for weak
* inversion. A larger pair divides the 0.4 pF coupling further (about 0.12 pF of gate here).
XM1 pa cp t0 t0 sg13_lv_pmos w=28u l=0.7u ng=4
XM2 pn ithr t0 t0 sg13_lv_pmos w=28u l=0.7u ng=4
* 8 kohm for a gain of 3.4 at a 0.3 V output level
XRL1 pa vss vss rppd w=1u l=30u
XRL2 pn vss vss rppd w=1u l=30u

* hysteresis stage with crossed-mirror load
* 40 uA tail
XPT tail pb vdd vdd sg13_lv_pmos w=32u l=1u ng=16
* W/L 53 in weak inversion for a sharp trip
XM11 a pn tail tail sg13_lv_pmos w=16u l=0.3u ng=2
XM12 b pa tail tail sg13_lv_pmos w=16u l=0.3u ng=2
* small loads for a fast latch, the preamplifier divides their offset by 3.4
XM3 a a vss vss sg13_lv_nmos w=1u l=0.5u
XM4 b b vss vss sg13_lv_nmos w=1u l=0.5u
* 1.2 times the diodes, 0.7 mV of hysteresis at the input (0.13 fC)
XM5 a b vss vss sg13_lv_nmos w=1.2u l=0.5u
XM6 b a vss vss sg13_lv_nmos w=1.2u l=0.5u

* second stage
* 1:1 copies of the diodes
XM7 c a vss vss sg13_lv_nmos w=1u l=0.5u
XM8 fireb b vss vss sg13_lv_nmos w=1u l=0.5u
XM9 c c vdd vdd sg13_lv_pmos w=2u l=1u
XM10 fireb c vdd vdd sg13_lv_pmos w=2u l=1u
* hold the stage output high while powered down so no gate input floats
XPU fireb enb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* enable buffer
XI1P enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P enb2 enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N enb2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* release timer
* The hit output stays low until t crosses the first inverter, about 1.1 us after en rises
* (0.85 us fast and hot, 1.43 us slow and cold), after the bias and coupling nodes have settled.
* 620 kohm and 3.75 pF, 2.3 us
XRT enb2 t vss rppd w=0.5u l=1190u
XCT t vss cap_cmim w=50u l=50u
* clear the timer as soon as en falls
XNR t enb vss vss sg13_lv_nmos w=1u l=0.13u
* long channels limit the crowbar current while t ramps slowly
XT1P r1 t vdd vdd sg13_lv_pmos w=0.5u l=2u
XT1N r1 t vss vss sg13_lv_nmos w=0.5u l=2u
XT2P r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT2N r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XT3P relb r2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT3N relb r2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* output gate
XO1P f1 fireb vdd vdd sg13_lv_pmos w=1u l=0.13u
XO1N f1 fireb vss vss sg13_lv_nmos w=0.5u l=0.13u
* an overload of the front end fires as a hit too, so the hold-off runs from its end
XO2P f2 f1 no vdd sg13_lv_pmos w=2u l=0.13u
XO3P no over vdd vdd sg13_lv_pmos w=2u l=0.13u
XO2N f2 f1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XO3N f2 over vss vss sg13_lv_nmos w=0.5u l=0.13u
* nor of the comparator, the timer and the hold-off, sized for 50 fF
XNRP1 nr f2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XNRP2 nq relb nr vdd sg13_lv_pmos w=4u l=0.13u
XNRP3 hit inh nq vdd sg13_lv_pmos w=4u l=0.13u
XNRN1 hit f2 vss vss sg13_lv_nmos w=1u l=0.13u
XNRN2 hit relb vss vss sg13_lv_nmos w=1u l=0.13u
XNRN3 hit inh vss vss sg13_lv_nmos w=1u l=0.13u

* retrigger hold-off
* A 1 ns charge leaves the tail-cancelled pulse with a 12% undershoot that recovers in about
* 20 ns, and above about 200 fC the 30 ns coupling turns that recovery into a second crossing.
* Hold the output low for about 200 ns after each hit.
XHIP hitb hit vdd vdd sg13_lv_pmos w=1u l=0.13u
XHIN hitb hit vss vss sg13_lv_nmos w=0.5u l=0.13u
* lift m while hit is high, then let a resistor run it down through 0.8 pF
* An overload can fire a hit of only 3 ns, so the lift is wide enough to arm the hold-off in
* that time. The resistor makes the hold-off an rppd-cmim time constant, which tracks the
* limiter's 100 ns coupling that the hold-off has to outlast; a constant-gm sink moved it
* 2.2x over the corners.
XMUP m hitb vdd vdd sg13_lv_pmos w=4u l=0.13u
XRSK m vss vss rppd w=0.5u l=576u $ 300 kohm
XCM m vss cap_cmim w=23u l=23u
* A charge above about 1 pC saturates the limiter on its own undershoot, and the limiter's
* 100 ns coupling recovers slowly enough for the 30 ns coupling to fire again after the
* hold-off. A firing, or an overload, during the hold-off lifts m again, so the hold-off lasts
* until the discriminator has been quiet for its whole length.
XIHP inhb inh vdd vdd sg13_lv_pmos w=1u l=0.13u
XIHN inhb inh vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR1 rt inhb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2 m f2 rt vdd sg13_lv_pmos w=1u l=0.13u
* clear m while powered down, when the sink has no bias
XMCL m enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP mb m vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMBN mb m vss vss sg13_lv_nmos w=0.5u l=0.5u
* inh is high from the end of a hit until m falls past the inverter
XIP1 ni mb vdd vdd sg13_lv_pmos w=2u l=0.13u
XIP2 inh hit ni vdd sg13_lv_pmos w=2u l=0.13u
XIN1 inh mb vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN2 inh hit vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
