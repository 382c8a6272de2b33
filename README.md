# olotail

Olotail is a one-channel readout macro for wire proportional chambers on IHP SG13G2. A
negative avalanche charge on the wire is integrated by a charge-sensitive preamplifier,
shaped to a 12 ns pulse with the ion tail cancelled, and sent off chip as a differential
signal of 2 mV/fC on on-chip 500 ohm loads. A limiter, a 30 ns coupling and a trimmed
hysteresis comparator give the timing hit. The channel runs from 1.2 V (1.08 to 1.32 V,
-20 to 85 C), sleeps between beam spills and is ready within 2 us of enable.

Every block is transistor level on the PDK's sg13_lv MOS, rppd, rsil and cap_cmim. The
dual preamplifier is drawn, and every channel testbench simulates its extracted netlist
(capacitance only) in place of its schematic. The other blocks are simulated as schematics
with junction areas and estimated wire loads. The datasheet, `doc/datasheet.md`, is the
user guide to the macro.

## Block diagram

```
 wire --470p-- in --+-- preamp A --+-- C1||Rz1 --+-- stage 1: ion-tail doublet  --+-- stage 2 -- stage 3 -- RC --+-- driver -- outp, outn
         inject ----+              |  (tau_f     |   R1 || (R2 + C2) between      |   (real poles, about 3 ns)    |   (2x mirrors, 500 ohm to vmid)
 cdummy 19.2p ------- preamp B --+-+   zero)     |   the sources, split tails     |                               +-- limiter -- 30 ns CR -- comparator -- hit
 bias (cascoded constant-gm, Vgs/R correction, start-up, en) feeds every block; hold keeps the preamp inputs and outputs at their
 operating level while en = 0; the DAC current on one coupling resistor sets the threshold
```

| block | file | what it does |
|---|---|---|
| dual preamplifier | circuits/olotail_dualpre.spice | NMOS input 500 um / 0.13 um at about 1.35 mA at tt, of which 65% comes from a degenerated PMOS bleed source into its drain; regulated NMOS cascode and one degenerated PMOS output source; Rf 100 kohm parallel Cf 1 pF; the input drains da and db are brought out for the range sense |
| dummy load | circuits/olotail_cdummy.spice | 19.2 pF of cap_cmim on the second preamp input |
| shaper | circuits/olotail_shaper.spice | first pole-zero network on the gates; a first stage whose degeneration is the ion-tail doublet, so every stage carries the cancelled pulse; two degenerated stages and a passive RC pole; every gain is load over degeneration with gm set by the bias, so it is a resistor ratio |
| line driver | circuits/olotail_driver.spice | degenerated NMOS pair on the same bias as the shaper's pairs, PMOS masters, 2x positive and negative copies of 0.7 um length, 500 ohm rppd loads to vmid |
| limiter | circuits/olotail_limiter.spice | 100 ns input coupling and two differential stages with a gain of about 9, on a reference of its own (a difference of Vgs with a Vgs/R share) that holds the gain within 2% over supply and temperature, with a 2 pF dominant pole in its loop and a start-up kick; cascoded first pair and second tail |
| discriminator | circuits/olotail_disc.spice | 30 ns coupling, preamplifier, crossed-mirror hysteresis stage, output stage, release timer; an overload fires a hit, and a hold-off of about 200 ns, an rppd-cmim time constant, follows each hit and restarts on any firing inside it |
| threshold DAC | circuits/olotail_dac.spice | 5-bit binary current DAC on a pedestal, 0.2 fC a step, on a self-fed Vgs/R reference whose temperature share follows the shaper's pulse |
| bias | circuits/olotail_bias.spice | cascoded constant-gm reference on rppd with start-up, power-down and a ready flag; the shaper and driver get 1.25 times its current less a quarter of a Vgs/R current, so their gm follows 1/R over temperature; cascode gates from a diode replica |
| hold | circuits/olotail_hold.spice | replica of the input device, switched onto both preamp inputs and outputs while powered down; range sense for either sign on the input drains (a level for negative charge, a booster replica for positive), which on an overload resets both preamps through switches across their feedback networks until the flag falls, for at most about 250 ns; 480 kohm from each input to vss, so each preamp output rests 21% above its input |
| injector | circuits/olotail_inject.spice | 50 fF of cap_cmim from tp to the input, enabled by inj_en; its charge lands on the input pin, so a gain measured with it reads 490/470 times the gain per fC on the wire that the tables give |
| channel | circuits/olotail_channel.spice | the blocks wired together with the pins below |

## Pins

| pin | kind | function |
|---|---|---|
| in | analog input | detector, through the external 470 pF blocking capacitor |
| tp | analog input | test-pulse step; a falling step of 100 mV injects about 5 fC |
| inj_en | static | connects the injector |
| thr4 to thr0 | static | threshold DAC code, 14 for 5 fC before trim |
| en | digital input | 1 runs the channel, 0 powers it down |
| outp, outn | analog output | differential output on on-chip 500 ohm loads to vmid; 3 pF a side of pad, bond wire and receiver is assumed in every testbench |
| vmid | supply | mid-supply bus, VDD/2 |
| hit | digital output | discriminator output, 50 fF load assumed |
| vdd, vss | supply | 1.2 V and ground |

## Results

The figures below come from `signoff run signoff/olotail.toml` at tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C, passives wcs), ss_hot (1.08 V, 85 C, wcs), ff_cold (1.32 V, -20 C,
bcs) and ff_hot (1.32 V, 85 C, bcs), in the run named in the table's first line. Every testbench simulates the extracted dual preamplifier,
and every other block as its schematic. The same run leaves the figures with their verdicts
in `build/signoff/olotail/spec/table.md`, and `doc/tables.py` copies them into this table
and into the datasheet.

<!-- begin results: generated by doc/tables.py -->
<!-- from the clean-clone .ci/run of revision 208cdd9; edit doc/tables.py, not this table -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| charge gain, 100 fC in 1 ns on the wire (mV/fC) | 1.7 to 2.3 | 1.97 | 1.76 | 1.73 | 2.25 | 2.05 |
| peaking time (ns) | 10 to 16 | 13.1 | 15.4 | 15.0 | 11.4 | 11.3 |
| ENC at 20 pF, from .noise (e rms) | at most 3000 | 2572 | 2452 | 2973 | 2257 | 2801 |
| ion-tail residue, 40 to 300 ns (%) | at most 4 | 1.96 | 2.37 | 2.01 | 2.09 | 2.21 |
| wake baseline at 2 us (mV) | at most 3 | 0.774 | 1.274 | 1.165 | 0.518 | 0.808 |
| wake 100 fC peak at 2 us (%) | at most 5 | 0.007 | 0.067 | 0.027 | 0.022 | 0.048 |
| firings before the test pulse | none | 0 | 0 | 0 | 0 | 0 |
| hits from the 2 us test pulse | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| its delay against the settled delay (ns) | at most 1 | 0.001 | 0.002 | 0.003 | 0.000 | 0.000 |
| threshold error after trim, on the wire (fC) | at most 0.5 | 0.62 (worst of 20 samples) |  |  |  |  |
| its signed error at -20 C and 1.08 V, 3 sigma (fC) | reported | 0.10 to 0.73 (3sigma of 20 samples) |  |  |  |  |
| its signed error at -20 C and 1.32 V, 3 sigma (fC) | reported | -0.46 to 0.00 (3sigma of 20 samples) |  |  |  |  |
| its signed error at 85 C and 1.08 V, 3 sigma (fC) | reported | 0.20 to 0.54 (3sigma of 20 samples) |  |  |  |  |
| its signed error at 85 C and 1.32 V, 3 sigma (fC) | reported | -0.32 to -0.03 (3sigma of 20 samples) |  |  |  |  |
| threshold spread before trim (fC) | reported | 0.41 (sigma of 20 samples) |  |  |  |  |
| code 14 threshold movement, 1.08 to 1.32 V (fC) | reported | 0.55 |  |  |  |  |
| limiter offset at its input, 3 sigma (mV) | at most 5 | -2.9 to 2.8 (3sigma of 20 samples) |  |  |  |  |
| driver output offset, 3 sigma (mV) | reported | -95 to 88 (3sigma of 20 samples) |  |  |  |  |
| active power (mW) | at most 11 | 10.36 |  |  |  |  |
| powered-down current (uA) | at most 40 |  |  |  |  | 31.9 |
| time walk, 10 to 300 fC (ns) | at most 6, stretch | 4.25 | 5.34 | 5.36 | 3.42 | 3.58 |
| 100 fC short of the 10 fC gain (%) | at most 1 | 0.92 | 1.56 | 1.23 | 0.80 | 0.84 |
| 300 fC short of 3x the 100 fC peak (%) | at most 1, stretch | 5.30 | 12.13 | 6.07 | 6.71 | 5.39 |
| channel function, errors | none | 0 | 0 | 0 | 0 | 0 |
| dead time after 300 fC (ns) | reported | 407 | 441 | 457 | 351 | 356 |
| dead time after 10 pC (ns) | reported | 399 | 369 | 398 | 361 | 409 |
| overload resets at wake | none | 0 | 0 | 0 | 0 | 0 |
| code 14 threshold 2 us after enable, from settled (fC) | at most 0.5 | 0.001 | 0.004 | 0.005 | 0.000 | 0.001 |
| the same at tt and ss, 1.32 V, -20 and 85 C (fC) | at most 0.5 | 0.002 (worst of 4 crossings) |  |  |  |  |
| limiter reference loop phase margin (deg) | at least 45 | 69.8 | 71.4 | 76.3 | 66.3 | 68.3 |
| the same at 1.08 and 1.32 V, -20 and 85 C (deg) | at least 45 | 66.3 (worst of 12 crossings) |  |  |  |  |
| DAC reference loop phase margin (deg) | at least 45 | 75.5 | 77.2 | 78.0 | 73.4 | 74.3 |
| the same at 1.08 and 1.32 V, -20 and 85 C (deg) | at least 45 | 73.4 (worst of 12 crossings) |  |  |  |  |
| smallest positive charge that trips the overload sense (fC) | reported | 547 | 503 | 648 | 476 | 685 |
| smallest negative charge that trips the overload sense (fC) | reported | 1865 | 1371 | 1763 | 1972 | 2399 |
| preamp swing just below the positive trip (mV) | reported | 327 | 326 | 350 | 310 | 327 |
| wrong-sign output after two 20 pC charges (mV) | reported | -382 | -539 | -548 | -375 | -261 |
| lowest preamp output during that reset (mV) | reported | 200 | 60 | 171 | 237 | 316 |
| worst Vds - Vdsat, signal path, 300 fC (mV) | at least 50, aim | 18 | -27 | 2 | 6 | -75 |
| worst Vds - Vdsat, preamp, 300 fC (mV) | at least 50, aim | 124 | 25 | 2 | 120 | 58 |
| worst Vds - Vdsat, bias outputs (mV) | at least 50, aim | 146 | 86 | 59 | 164 | 210 |
| worst Vds - Vdsat, discriminator bias (mV) | at least 50, aim | 120 | 70 | 9 | 121 | 183 |
| preamp loop phase margin (deg) | at least 45 | 88.9 | 89.4 | 89.1 | 88.2 | 87.8 |
| bias start-up (us) | at most 1 | 0.185 | 0.203 | 0.230 | 0.155 | 0.184 |
| model peak against transistors (%) | at most 3 | 0.17 | 0.31 | 0.41 | 0.09 | 0.09 |
| model gain from the block fits (mV/fC) | 1.7 to 2.3 | 1.994 | 1.795 | 1.754 | 2.270 | 2.070 |
| model peak at 300 fC against transistors (%) | at most 3 | 0.79 | 1.35 | 0.37 | 1.07 | 0.16 |
| INL over 0 to 300 fC, model (%) | at most 1, stretch | 1.71 | 4.10 | 2.18 | 2.13 | 2.06 |
<!-- end results -->

The run ends in SIGNOFF OPEN. Two binding rows are missed and listed in `signoff/pending`:
the locked trim row (0.625 fC worst against 0.5 fC, from the shaper's gain moving about 11%
over the supply) and the project row linearity_100 at the two 1.08 V corners. Every other
locked row and binding project row is met at the five corners. The stretch rows for the
compression at 300 fC and the model's INL miss their 1% aim, and the signal path's
saturation margin misses its 50 mV aim. They are listed with the other open items. The
clean-clone `.ci/run` took 31.7 minutes on 8 cores, against the specification's aim of 30
minutes, and the trim testbench's 20 samples are the largest share of it. Three planted
circuit faults are caught: `tests/faults/pz1_zero_short.patch` by the tail row,
`tests/faults/stage2_load_wide.patch`, which halves the second shaper stage's loads, by the
gain row and, in a second entry, by the model_gain row, whose figure is made from the block
fits alone, and `tests/faults/ref_cap_small.patch`, which draws the limiter reference's
2 pF compensation capacitor at 0.2 pF, by the limiter_reference_pm row. In an exploratory
run at tt (`signoff sim` of the model_gain testbench on a patched copy) the model's gain
fell from 2.02 to 1.09 mV/fC. The channel holds no logic, so it has no logic fault.

The stability testbench also prints how the preamplifier settles. The decay time constant
is compared with Rf Cf taken from replicas of the two parts at the same corner:

<!-- begin settling: generated by doc/tables.py -->
<!-- from the clean-clone .ci/run of revision 208cdd9; edit doc/tables.py, not this table -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| open-loop gain | 539 | 433 | 389 | 659 | 584 |
| loop gain at 10 MHz (dB) | 18.1 | 16.4 | 16.6 | 18.6 | 18.8 |
| share of Q/Cf at the preamplifier's peak, 2 fC (%) | 85.7 | 85.5 | 85.7 | 85.3 | 85.6 |
| decay time constant (ns) | 100.6 | 122.1 | 124.7 | 80.2 | 82.0 |
| Rf Cf of the replicas (ns) | 97.9 | 117.5 | 119.7 | 78.8 | 80.2 |
<!-- end settling -->

![Response at tt](doc/response_tt.png)

The plot shows the differential output for 100 fC in 1 ns and for 100 fC with the ion tail,
at tt on the schematics; `doc/plot_response.py` generates it. The ion tail's residue stays
inside the shaded 4% band from 40 ns after the peak. A pure 1 ns charge undershoots by
about 12%, since the tail doublet removes a tail that this charge does not have. The
discriminator holds its output low for about 200 ns after each hit, and a firing inside that
time restarts it, so the undershoot of a large charge cannot fire it twice.

Charges of 1 to 20 pC of either sign, which a chamber gives now and then, fire exactly one
hit at every corner (the channel testbench sends 1, 3 and 10 pC, 2 and 10 pC positive, and
two 20 pC charges 150 ns apart). Once the preamplifier's loop gives up, a range sense on its
input drain fires the hit and closes a switch across each feedback network until the
preamplifier has cleared the charge with its own output current, in tens of nanoseconds. The
table lists the dead time after 300 fC and after 10 pC.

The margins testbench `benches/margins.py` prints the worst Vds - Vdsat of the signal path's
devices over a 300 fC pulse, and of the bias block's and discriminator's bias devices, at
every corner. It finds the drawn preamplifier's devices by their nets in the extracted
netlist. The aim is 50 mV, and the signal path misses it at every corner, which the design
notes explain.

The limiter and the DAC each run on a reference fed from its own output, which is a loop
closed by a follower. The reference-loop testbench `benches/refloop.py` opens the follower's
gate in a copy of each cell taken from the netlist under test, runs the cells as in the
channel, and prints each loop's gain, crossover, phase margin and gain margin. Its rows hold
45 deg at the five corners and at each crossing of 1.08 and 1.32 V with -20 and 85 C. The
wake-threshold testbench `benches/wake_threshold.sp` puts 3 fC on the wire 2 us after enable
and on a channel started enabled, and prints the threshold that the DAC's step and the
limiter's pulse set at the comparator's pair in each case. Its row holds the difference to
the trim row's 0.5 fC.

![Gain against charge](doc/gain_charge.png)

The charge-sweep testbench `benches/linearity.sp` sends 1 ns charges of 2 to 300 fC and
prints the gain at each charge; `doc/plot_linearity.py` plots them from the sign-off run.
The doublet is the first shaper stage's degeneration, so no gain stage carries the
uncancelled pulse. The remaining compression comes from the swing available at 1.08 V,
spread over the first two stages, the last stage and the driver. The design notes in
`doc/design_notes.rst` give this and the other failures met, and `doc/design_review.rst`
keeps the review findings with the runs that cover them.

## Threshold trim

`trim/olotail_trim.py` is the trim routine for the chip's slow control. It works in
detector charge: it binary-searches the DAC code at 5 fC, scans the found code and the next
one up for the 50% point of each S-curve, checks that the two straddle 5 fC, and keeps the
nearer code. It refuses a channel whose codes cannot bracket 5 fC. It converts detector
charge to a test-pulse step with a measured injector value and the share of the wire's
charge that reaches the preamplifier (470 pF against the 20 pF wire). It reads and writes
S-curve records and refuses truncated or garbled ones. `doc/trim.rst` describes the
routine, the number of pulses a point it needs, its record format and its testbench. The
trim row's command testbench, `benches/trim.py`, runs the routine on the whole channel with
the extracted preamplifier once for each of 20 mismatch samples. It measures the injector,
trims through it at 27 C and 1.2 V, scans the kept code with charge on the wire at 27 C,
-20 C and 85 C, and reports the spread of code 14 before trim.

![Threshold S-curves](doc/trim_scurves.png)

`doc/plot_trim.py` draws the share of the 20 samples that fire at each detector charge,
from the records that the trim testbench leaves in the sign-off run.

## Model

`model/olotail_model.py` is the channel's model: the detector, the preamplifier with its
open-loop gain, Rf and Cf, the shaper's first pole-zero network, its three stages and its
passive output pole, the driver, a static transfer after the preamplifier and at each stage,
the noise of each block, and the threshold of each DAC code. Every parameter comes from a
simulation of the blocks at the corner. The model testbench, `model/bench.py`, runs these
simulations and writes the parameters to `params.json` in its run folder:

| simulation | parameters taken from it |
|---|---|
| front end, AC from the detector current | each section's transfer fitted to the ratio at its two ends, Rf, Cf and the dummy load from replicas, the impedance at the preamplifier output |
| preamplifier with its loop opened for AC | open-loop gain, input capacitance, each side's series noise and the noise that both sides share through their bias lines |
| preamplifier alone, no wire capacitance | parallel noise (both Rf and the 1 Mohm bias resistor), DC output swing |
| shaper alone, driven from the preamplifier's output impedance, driver and limiter as its load | output noise, and each stage's transfer on a train of preamplifier pulses of 5 to 500 fC of both signs |
| driver alone, driven from the shaper's output impedance | output noise, DC transfer |
| timing path alone | threshold of every code |

The large-signal transfers sit where they occur in the chain, so the model's compression and
its integral nonlinearity (stretch row inl) come from the blocks. The shaper stages are
measured on pulses, because the first stage's degeneration holds the ion-tail doublet and
the third stage drives the output RC, so neither sees at signal frequencies what it sees at
DC. The noise of each block is carried through the model's own transfers with the detector
capacitance, and the testbench prints each share (series, parallel, shaper, driver) and the
ENC at 20 pF and at 40 pF.

The testbench then runs the whole channel on transistors at the same corner (100 and 300
fC, and .noise at 20 and 40 pF) and prints the model's figures beside it. Nothing of that
run feeds a parameter. The model row holds the model's 100 fC peak within 3% of it. The row
model_gain takes the gain of the model's linear chain from the first two simulations alone,
in its own short testbench `model/gain_bench.py`. The datasheet lists the model's figures
at each corner. A parameter file names its gain mode and the sign of the input charge, and
holds the shaper as a list of sections, so another gain mode is another parameter file from
the same simulations of that mode. `make model-records` runs the records too long for CI
from the last sign-off run: the linearity in 0.1 fC steps (`doc/model_linearity.md`) and
pile-up at 300 kHz with a Polya charge spectrum over a 20 ms train (`doc/pileup.md`).

## Dual preamplifier layout

![Layout of olotail_dualpre](doc/olotail_dualpre_layout.png)

`layout/olotail_dualpre.py` draws olotail_dualpre from the PDK's PCells (library SG13_dev)
with the klayout Python module and writes `build/gds/olotail_dualpre.gds`:

    make layout

Every device size is in the table `SIZES` at the top of the script. When you change a size
in `circuits/olotail_dualpre.spice`, change the same entry there, and a unit test compares
the two. The placement follows the sizes, so a new width or finger count of the booster,
bleed, cascode, output source or load draws without other edits. The PMOS devices are
packed into rows no wider than 48 um, a device too wide for one row is split into parts of
equal finger width, which LVS joins again, and a well tie row follows every two PMOS rows.
Each net between rows runs on a Metal3 riser chosen inside the devices it joins, and the
script stops with a message when no such place exists. The feedback resistor is given by
its length in the netlist, and the script folds it into b + 1 legs, each shortened by the
PDK model's allowance for a bend, so that the extracted resistor simulates at the netlist's
length.

The two input devices share one array of 102 fingers of 10 um. Their 50 finger pairs sit
around shared drains in the order ABBA, with a grounded dummy finger at each end (XMd1 and
XMd2 in the schematic, which LVS drops as shorted). Side A (the A gates and drains, the
cascode, booster, bleed, output source, their resistors and the feedback network) is drawn
once as a cell of its own, and side B is the same cell turned by 180 degrees about the
centre of the array. The turn maps the A finger pairs onto the B pairs only when the pair
count is 2 mod 4, so the input finger count per side must be 2 mod 4 and at least 6 (6, 10,
..., 46, 50, 54). The script builds the pattern from the pair count and refuses any other
count. Every finger is contacted at both ends. Each side has a Metal2 bus above the array for
its top contacts and one below for its bottom contacts, and a Metal3 strap over the middle of
the array joins the two buses at their middle and carries the port label. The bias masters and
power-down clamps are placed top left and the gate-line decoupling capacitors bottom right. Two
Metal3 trunks carry pm and bm to both sides. Cf's Metal5 bottom plate is on pre_a (pre_b) and
its top plate on fb_a (fb_b), so the bottom plate's capacitance to the substrate loads the
output. `layout/plot_layout.py` draws the picture above (`klayout -zz -r layout/plot_layout.py`).

The capacitance-only extraction leaves out the input gate resistance, so the script computes
it from the drawing and prints it. A distributed gate contacted at both ends through end
resistances R1 and R2 presents a (R1 + R/2) - R/6 in series, with a = (R2 + R/2) / (R1 +
R2 + R), which is R/12 for ideal ends. One finger of 10 um by 0.13 um has R = 538.5 ohm of
poly at 7 ohm per square (the PDK's typical interconnect technology file), so R/12 is 44.9
ohm. Each finger end adds 9.7 ohm of poly between the channel and its contact, 15 ohm for its
contact and its share of the pair's Metal1 stub and four vias, 29.5 ohm at the top and 30.0
ohm at the bottom. With 50 fingers in parallel, the buses (0.38 ohm each) and the strap with
its via fields (0.46 and 0.42 ohm), R1 and R2 are 1.43 and 1.40 ohm and R is 10.8 ohm, for
1.61 ohm per side. The channel and both stability testbenches model it as an rsil of 20 um
by 3.32 um in series with each gate (7 ohm per square and 4.5 ohm um per head, 1.61 ohm at
27 C). On the preamplifier as first redrawn with the buses, `signoff sim
signoff/olotail.toml noise --corner ff_hot` gave an ENC of 2858 e against the 3000 e limit,
and 2834 e in the same run with the two resistors replaced by shorts. The table below comes
from `signoff run signoff/olotail_dualpre.toml` on revision 6aa22ad and its extraction.

| check | result |
|---|---|
| size | 140.4 x 180.9 um (25,395 um2) |
| DRC, PDK's KLayout deck | no violation |
| LVS, Magic and netgen | match |
| extraction | capacitance only, 1.11 pF of wiring |
| input gate resistance, from the drawing | 1.61 ohm a side |
| wiring on in_a, in_b | 58.3 fF, 58.3 fF |
| wiring on fb_a, fb_b | 9.0 fF, 8.8 fF |
| wiring on pre_a, pre_b | 73.9 fF, 72.4 fF |
| wiring on da, db (range sense) | 159.8 fF, 159.8 fF |

`layout/finger_order.py` measures the drawn input array. It extracts the GDS with KLayout's
LayoutToNetlist, reads the gate net of every channel in the input fingers' row and the net
on each side of it, and prints the number of fingers whose gate differs from the ABBA order
with grounded end dummies, the distance between the A and B gate centroids, and the current
direction on each side (fingers with the source left of the drain less those with the
source right of it). In a sign-off run it also checks that the extracted netlist
($SIGNOFF_NETLIST) holds the same input width as the GDS. You can run it on its own after
`make layout`:

    python3 layout/finger_order.py

`signoff/olotail_dualpre.toml` signs off the drawn block with the phase margin of both
preamplifier loops and the three finger-order rows. The stability testbench,
`benches/dualpre_stability.sp`, loads in_a with the detector model through the gate
resistance, in_b with the four cmims of the dummy load and each output with the shaper's
first pole-zero network. It feeds 10 uA into ib from a current source with 10 Mohm and
0.2 pF, and en through 1 kohm. The figures below come from
`signoff run signoff/olotail_dualpre.toml` on the extracted block in the sign-off run of
revision 6aa22ad, which ends in SIGNOFF PASS.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin, worse side (deg) | 45 | 89.0 | 89.1 | 88.5 |
| open-loop gain | | 520 | 404 | 526 |
| loop gain at 10 MHz (dB) | | 17.2 | 16.9 | 16.3 |
| share of Q/Cf at the peak (%) | | 84.9 | 85.5 | 83.4 |
| wrongly connected input fingers | 0 | 0 | | |
| distance of the A and B gate centroids (um) | 0.1 | 0.041 | | |
| current direction, worse side | 0 | 0 | | |

The finger-order rows measure geometry, which no corner changes. Two planted layout faults
are run by the sign-off. `tests/faults/rf_via_missing.patch` leaves out the via stack at the
input end of Rf, and LVS catches it. `tests/faults/fingers_split.patch` draws the input
array split (all A pairs left of all B pairs), which DRC and LVS accept, and the
finger_order row catches it with 48 wrong fingers.

## Commands

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy,
pytest and the klayout module (matplotlib for the plot scripts in `doc/`), and the `signoff`
command, which judges every row of the specification. Only a
`signoff` verdict of SIGNOFF PASS is signed off; the open rows are listed in
`signoff/pending`.

To run the whole channel at the typical corner on a fresh machine:

    make channel

To run the tests (unit tests, then every sign-off check over all corners):

    make test

`make layout` draws the dual preamplifier, and `make signoff` draws it and then runs every
sign-off configuration. Runs leave their decks, logs and a table of figures in
`build/signoff/`. After a sign-off run, `python3 doc/tables.py --origin "NAME"` copies its
figures into this README and the datasheet, naming the run, and the plot scripts in `doc/`
redraw the curves (`doc/plot_enc.py` and `doc/plot_trim.py` read the sign-off run,
`doc/plot_response.py` and `doc/plot_wake.py` simulate the schematics at tt). `make fit`
runs the doublet fit of the first cut's chain (`model/tailfit.py`); the doublet of the
present shaper was tuned on the transistors against the tail testbench.

Four records are run outside CI, and their results, failures included, are committed in
`doc/`. `make budget` prints each block's gain, load drop and worst margin at tt over the
supply and temperature ends and at the five corners (`doc/budget.md`), which is the gain
row's budget. `make mixed-passives` runs gain and noise at ss_hot and ff_cold with the
resistors and capacitors on opposite corners (`doc/mixed_passives.md`, and
`doc/mixed_passives_before.md` from the circuits before the gain repair). `make crossings`
runs each block's shortest bench once at the four crossings that the locked corners leave
out, and writes `doc/crossings.md`. `make wake-mismatch` runs the
wake rows over 20 fixed-seed mismatch samples at tt, ss_cold and ff_hot, and writes
`doc/wake_mismatch.md`. Their configurations are in `records/`, outside `signoff/`, so CI
does not run them. Both simulate the extracted preamplifier, as CI does, so each target draws
the layout first. Each target calls `signoff run` with `-j 3` into `build/records/`, then
`records/record.py` writes the record from the run's `report.json` and `spec/` tables. The
target succeeds whenever the record is written, whatever the verdict, so you must read the
verdict and the rows in the record. A missing or unreadable report writes nothing and fails.
After a change to the circuits, run the target again and commit the new record. Each
record names the revision whose circuits it ran.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel |
| benches/ | one ngspice testbench per specification row, and the trim command bench |
| layout/ | the dual preamplifier's layout script, its finger-order measurement and its picture script |
| model/ | the channel model, its parameter testbench, its records and the ion-tail doublet fit |
| trim/ | the threshold trim routine |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| records/ | configurations of the records run outside CI, and the script that writes them |
| tests/ | unit tests of the model, its testbench, the fit, the trim routine, the record scripts, the layout script and the finger-order measurement; planted faults |
| doc/ | datasheet, design review table, design notes, trim guide, pictures, their scripts and the generated records |
