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
with junction areas and estimated wire loads.

## Block diagram

```
 wire --470p-- in --+-- preamp A --+-- C1||Rz1 --+-- stage 1: ion-tail doublet  --+-- stage 2 -- stage 3 -- RC --+-- driver -- outp, outn
         inject ----+              |  (tau_f     |   R1 || (R2 + C2) between      |   (real poles, about 3 ns)    |   (2x mirrors, 500 ohm to vmid)
 cdummy 19.2p ------- preamp B --+-+   zero)     |   the sources, split tails     |                               +-- limiter -- 30 ns CR -- comparator -- hit
 bias (constant-gm, Vgs/R share, start-up, en) feeds every block; hold keeps the preamp inputs and outputs at their
 operating level while en = 0; the DAC current on one coupling resistor sets the threshold
```

| block | file | what it does |
|---|---|---|
| dual preamplifier | circuits/olotail_dualpre.spice | NMOS input 500 um / 0.13 um at 1.2 mA, of which 0.78 mA comes from a degenerated PMOS bleed source into its drain; regulated NMOS cascode and one degenerated PMOS output source at 0.42 mA; Rf 100 kohm parallel Cf 1 pF |
| dummy load | circuits/olotail_cdummy.spice | 19.2 pF of cap_cmim on the second preamp input |
| shaper | circuits/olotail_shaper.spice | first pole-zero network on the gates; a first stage whose degeneration is the ion-tail doublet, so every stage carries the cancelled pulse; two degenerated stages and a passive RC pole |
| line driver | circuits/olotail_driver.spice | degenerated NMOS pair, PMOS masters, 2x positive and negative copies of 0.7 um length, 500 ohm rppd loads to vmid |
| limiter | circuits/olotail_limiter.spice | 100 ns input coupling and two differential stages with a gain of about 9 |
| discriminator | circuits/olotail_disc.spice | 30 ns coupling, preamplifier, crossed-mirror hysteresis stage, output stage, release timer, 200 ns hold-off after each hit |
| threshold DAC | circuits/olotail_dac.spice | 5-bit binary current DAC on a pedestal, 0.2 fC a step |
| bias | circuits/olotail_bias.spice | constant-gm reference with start-up, power-down and a ready flag; a Vgs/R branch adds a nearly flat share to the shaper's and driver's bias |
| hold | circuits/olotail_hold.spice | replica of the input device, switched onto both preamp inputs and outputs while powered down |
| injector | circuits/olotail_inject.spice | 50 fF of cap_cmim from tp to the input, enabled by inj_en |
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

The figures below come from `signoff run signoff/olotail.toml`, run by `.ci/run` on a clean
clone of this revision, at tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.32 V, 85 C, passives
bcs). Every testbench simulates the extracted dual preamplifier, and every other block as
its schematic. The same run leaves them in `build/signoff/olotail/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| charge gain (mV/fC) | 1.7 to 2.3 | 1.95 | 2.01 | 1.86 | met |
| peaking time (ns) | 10 to 16 | 12.1 | 13.9 | 10.6 | met |
| ENC at 20 pF, from .noise (e rms) | 3000 | 2582 | 2447 | 2814 | met |
| ion-tail residue, 40 to 300 ns (%) | 4 | 2.07 | 1.81 | 2.54 | met |
| wake baseline at 2 us (mV) | 3 | 0.005 | 0.005 | 0.010 | met |
| wake 100 fC peak at 2 us (%) | 5 | 0.034 | 0.015 | 0.001 | met |
| firings before the test pulse | 0 | 0 | 0 | 0 | met |
| hits from the 2 us test pulse | exactly 1 | 1 | 1 | 1 | met |
| its delay against the settled delay (ns) | 1 | 0.001 | 0.002 | 0.000 | met |
| threshold error after trim (fC) | 0.5 | 0.22 (worst of 20 samples) | | | met |
| threshold spread before trim (fC) | reported | 0.52 (sigma of 20 samples) | | | stretch |
| limiter offset at its input, 3 sigma (mV) | 5 | -4.3 to +4.1 (20 samples) | | | met |
| driver output offset, 3 sigma (mV) | reported | -66 to +90 (20 samples) | | | stretch |
| active power (mW) | 11 | 10.21 | | | met |
| powered-down current (uA) | 40 | | | 31.3 | met |
| time walk, 10 to 300 fC (ns) | 6 | 3.90 | 4.74 | 3.41 | met (stretch) |
| 100 fC short of the 10 fC gain (%) | 1 | 1.00 | 0.96 | 1.24 | missed at ff_hot |
| 300 fC short of 3x the 100 fC peak (%) | 1 | 4.88 | 7.30 | 5.25 | missed (stretch) |
| channel function, errors | 0 | 0 | 0 | 0 | met |
| preamp loop phase margin (deg) | 45 | 88.4 | 88.9 | 87.1 | met |
| bias start-up (us) | 1 | 0.125 | 0.141 | 0.117 | met |
| model peak against transistors (%) | 3 | | | | not built |
| INL over 0 to 300 fC, model (%) | 1 | | | | not built (stretch) |

The run ends in SIGNOFF OPEN: the two rows that fail are listed in `signoff/pending`, the
model row, whose model is not built yet, and the row at 100 fC, which misses at ff_hot.
Every other row is met. The planted fault (`tests/faults/pz1_zero_short.patch`) is caught by the tail
row. The channel holds no logic, so it has no logic fault. The stability testbench also
prints how the preamplifier settles. The decay time constant is compared with Rf Cf taken
from replicas of the two parts at the same corner:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain | 805 | 713 | 774 |
| loop gain at 10 MHz (dB) | 18.4 | 16.5 | 19.1 |
| share of Q/Cf at the preamplifier's peak, 2 fC (%) | 86.0 | 85.8 | 85.7 |
| decay time constant against Rf Cf (ns) | 100.5 / 97.9 | 121.8 / 117.5 | 82.1 / 80.2 |

![Response at tt](doc/response_tt.png)

The plot shows the differential output for 100 fC in 1 ns and for 100 fC with the ion tail,
at tt on the schematics; `doc/plot_response.py` generates it. The ion tail's residue stays
inside the shaded 4% band from 40 ns after the peak. A pure 1 ns charge undershoots by
about 12%, since the tail doublet removes a tail that this charge does not have. The
discriminator holds its output low for about 200 ns after each hit, so the undershoot of a
large charge cannot fire it twice.

![Gain against charge](doc/gain_charge.png)

The charge-sweep testbench `benches/linearity.sp` sends 1 ns charges of 2 to 300 fC and
prints the gain at each charge; `doc/plot_linearity.py` plots them from the sign-off run.
The doublet is the first shaper stage's degeneration, so no gain stage carries the
uncancelled pulse, and 300 fC now gives 2.78 to 2.85 times the 100 fC peak, where the first
cut gave 1.71 at tt. The remaining compression comes from the swing available at 1.08 V,
spread over the first two stages, the last stage and the driver. The design notes in
`doc/design_notes.rst` give this and the other failures met, and `doc/design_review.rst`
keeps the review findings with the runs that cover them.

The five largest contributions to the output noise at ff_hot, from .noise in the ENC
testbench of the sign-off run, are the input device of side A (17.0%), the input device of
side B (14.4%), the two boosters (8.3%), the preamplifier's resistors (4.6%) and each PMOS
master of the driver (3.6%). The preamplifier gives 55% of the noise, the shaper 28% and
the driver 17%.

## Dual preamplifier layout

![Layout of olotail_dualpre](doc/olotail_dualpre_layout.png)

`layout/olotail_dualpre.py` draws olotail_dualpre from the PDK's PCells (library SG13_dev)
with the klayout Python module and writes `build/gds/olotail_dualpre.gds`:

    make layout

Every device size is in the table `SIZES` at the top of the script. When you change a size
in `circuits/olotail_dualpre.spice`, change the same entry there. The feedback resistor is
given by its length in the netlist, and the script folds it into b + 1 legs, each
shortened by the PDK model's allowance for a bend, so that the extracted resistor
simulates at the netlist's length.

The two input devices share one array of 102 fingers of 10 um. Their 50 finger pairs sit
around shared drains in the order ABBA, with a grounded dummy finger at each end (XMd1 and
XMd2 in the schematic, which LVS drops as shorted). Side A (the A gates and drains, the
cascode, booster, bleed, output source, their resistors and the feedback network) is drawn
once as a cell of its own, and side B is the same cell turned by 180 degrees about the
centre of the array. The turn maps the A finger pairs onto the B pairs, so both inputs,
outputs and feedback networks are wired alike. The bias masters and power-down clamps are
placed top left and the gate-line decoupling capacitors bottom right. Two Metal3 trunks
carry pm and bm to both sides. `layout/plot_layout.py` draws the picture above
(`klayout -zz -r layout/plot_layout.py`).

| check | result |
|---|---|
| size | 134.2 x 174.6 um (23,431 um2) |
| DRC, PDK's KLayout deck | no violation |
| LVS, Magic and netgen | match |
| extraction | capacitance only, 1.05 pF of wiring |
| wiring on in_a, in_b | 24.6 fF, 24.6 fF |
| wiring on fb_a, fb_b | 12.6 fF, 12.3 fF |
| wiring on pre_a, pre_b | 57.3 fF, 57.4 fF |

`signoff/olotail_dualpre.toml` signs off the drawn block with one row, the phase margin of
both preamplifier loops. Its testbench, `benches/dualpre_stability.sp`, loads in_a with the
detector model, in_b with the four cmims of the dummy load and each output with the
shaper's first pole-zero network. It feeds 10 uA into ib from a current source with
10 Mohm and 0.2 pF, and en through 1 kohm. The figures below come from
`signoff run signoff/olotail_dualpre.toml` on the extracted block, which ends in SIGNOFF
PASS.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin, worse side (deg) | 45 | 88.3 | 88.2 | 87.6 |
| open-loop gain | | 780 | 600 | 703 |
| loop gain at 10 MHz (dB) | | 18.1 | 17.7 | 17.2 |
| share of Q/Cf at the peak (%) | | 85.8 | 86.4 | 84.2 |

The planted layout fault, `tests/faults/rf_via_missing.patch`, leaves out the via stack at
the input end of Rf. The LVS check catches it.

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

`make fit` runs the doublet fit of the first cut's chain (`model/tailfit.py`); the doublet of
the present shaper was tuned on the transistors against the tail testbench,
`make layout` draws the dual preamplifier, and `make signoff` draws it and then runs every
sign-off configuration. Runs leave their decks, logs and a table of figures
in `build/signoff/`.

Two records are run outside CI, and their results, failures included, are committed in
`doc/`. `make crossings` runs each block's shortest bench once at five corners where the
specification's ranges cross, and writes `doc/crossings.md`. `make wake-mismatch` runs the
wake rows over 20 fixed-seed mismatch samples at tt, ss_cold and ff_hot, and writes
`doc/wake_mismatch.md`. Their configurations are in `records/`, outside `signoff/`, so CI
does not run them. Both simulate the extracted preamplifier, as CI does, so each target draws
the layout first. Each target calls `signoff run` with `-j 3` into `build/records/`, then
`records/record.py` writes the record from the run's `report.json` and `spec/` tables. The
target succeeds whenever the record is written, whatever the verdict, so you must read the
verdict and the rows in the record. A missing or unreadable report writes nothing and fails.
After a change to the circuits, run the target again and commit the new record. In the records of this revision every row is met at
the five crossings, and every wake row is met in all 60 mismatch samples.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel |
| benches/ | one ngspice testbench per specification row, and the trim command bench |
| layout/ | the dual preamplifier's layout script and its picture script |
| model/ | the ion-tail doublet fit |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| records/ | configurations of the records run outside CI, and the script that writes them |
| tests/ | unit tests of the fit, the trim routine and the record script |
| doc/ | design review table, design notes, pictures and the generated records |
