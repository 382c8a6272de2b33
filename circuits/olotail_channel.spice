* olotail channel

.subckt olotail_channel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd vss

* bias and power-down
xbias vdd vss en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac ib_sh3 olotail_bias
xhold vdd vss en rdy ib_pre in in_b pre_a pre_b da db over olotail_hold

* front end
xinject vdd vss inj_en tp in olotail_inject
* input gate resistance of the drawn preamplifier, one per side, from its layout: 50 fingers of
* 10 um / 0.13 um at 7 ohm/sq contacted at both ends give R_poly/12 / 50 = 0.90 ohm; with the
* contacts, vias, buses and feed 1.61 ohm (layout/olotail_dualpre.py prints the sum). As rsil
* (7 ohm/sq, 4.5 ohm um per head): 7 x 3.32 / 20.01 + 2 x 4.5 / 20 = 1.61 ohm
xrga in gate_a vss rsil w=20u l=3.32u
xrgb in_b gate_b vss rsil w=20u l=3.32u
xpre vdd vss ib_pre en gate_a gate_b in in_b pre_a pre_b da db olotail_dualpre
xdummy in_b vss olotail_cdummy
xshaper vdd vss ib_shp ib_sh3 en pre_a pre_b shp_p shp_n olotail_shaper

* analog output
xdriver vdd vss ib_drv en shp_p shp_n outp outn vmid olotail_driver

* timing path
xlimiter vdd vss ib_lim en shp_p shp_n lim_p lim_n olotail_limiter
xdisc vdd vss ib_disc en lim_p lim_n ithr over hit olotail_disc
xdac vdd vss ib_dac thr4 thr3 thr2 thr1 thr0 ithr olotail_dac

* wire estimates between blocks
Xw1 shp_p vss cparasitic c=20f
Xw2 shp_n vss cparasitic c=20f
Xw3 lim_p vss cparasitic c=10f
Xw4 lim_n vss cparasitic c=10f
Xw5 in vss cparasitic c=30f
.ends olotail_channel
