# olotail

Olotail is a one-channel readout macro for wire proportional chambers on IHP SG13G2. A
negative avalanche charge on the wire is integrated by a charge-sensitive preamplifier,
shaped to a 13 ns pulse with the ion tail cancelled, and sent off chip as a differential
signal of 2 mV/fC on on-chip 500 ohm loads. A limiter, a 30 ns coupling and a trimmed
hysteresis comparator give the timing hit. The channel runs from 1.2 V (1.08 to 1.32 V,
-20 to 85 C), sleeps between beam spills and is ready within 2 us of enable.

This is the first cut: every block is transistor level on the PDK's sg13_lv MOS, rppd,
rsil and cap_cmim, simulated as schematics with junction areas and estimated wire loads.
The dual preamplifier is drawn, and every channel testbench simulates its extracted
netlist (capacitance only) in place of its schematic.

## Block diagram

```
 wire --470p-- in --+-- preamp A --+-- C1||Rz1 --+                 +-- driver -- outp, outn (500 ohm to vmid)
         inject ----+              |  (tau_f     +-- 4 gain stages -+   (2x, mirrors)
 cdummy 19.2p ------- preamp B --+-+   zero)       (2.9 ns poles)   +-- tail doublet (C2||Rz2, Rg2)
                                                                    |
                                                                    +-- limiter -- 30 ns CR -- comparator -- hit
 bias (constant-gm, start-up, en) feeds every block; hold keeps the preamp inputs and outputs
 at their operating level while en = 0; the DAC current on one coupling resistor sets the threshold
```

| block | file | what it does |
|---|---|---|
| dual preamplifier | circuits/olotail_dualpre.spice | NMOS input 500 um / 0.13 um at 1.2 mA, regulated NMOS cascode, cascoded PMOS source, Rf 100 kohm parallel Cf 1 pF |
| dummy load | circuits/olotail_cdummy.spice | 19.2 pF of cap_cmim on the second preamp input |
| shaper | circuits/olotail_shaper.spice | first pole-zero network on the gates, four degenerated differential stages, ion-tail doublet at the output |
| line driver | circuits/olotail_driver.spice | degenerated NMOS pair, PMOS masters, 2x positive and negative copies, 500 ohm rppd loads to vmid |
| limiter | circuits/olotail_limiter.spice | 100 ns input coupling and two differential stages with a gain of about 9 |
| discriminator | circuits/olotail_disc.spice | 30 ns coupling, preamplifier, crossed-mirror hysteresis stage, output stage, release timer |
| threshold DAC | circuits/olotail_dac.spice | 5-bit binary current DAC on a pedestal, 0.2 fC a step |
| bias | circuits/olotail_bias.spice | constant-gm reference with start-up, power-down and a ready flag |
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

The figures below come from `signoff run signoff/olotail.toml` on the schematics, run
before the dual preamplifier was drawn (every block as transistors, with junction areas and
estimated wire loads), at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and
ff_hot (1.32 V, 85 C, passives bcs). The same run leaves them in
`build/signoff/olotail/spec/table.md`. The model rows have no figure. The whole channel
sign-off has not been rerun with the extracted preamplifier yet. Two of its testbenches
have, and their figures are in the next section.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| charge gain (mV/fC) | 1.7 to 2.3 | 2.08 | 2.11 | 1.90 | met |
| peaking time (ns) | 10 to 16 | 12.8 | 15.1 | 10.6 | met |
| ENC at 20 pF, from .noise (e rms) | 3000 | 2579 | 2458 | 2922 | met |
| ion-tail residue, 40 to 300 ns (%) | 4 | 1.94 | 1.76 | 2.22 | met |
| wake baseline at 2 us (mV) | 3 | 0.006 | 0.004 | 0.014 | met |
| wake 100 fC peak at 2 us (%) | 5 | 0.018 | 0.004 | 0.020 | met |
| firings before the test pulse | 0 | 0 | 0 | 0 | met |
| hits from the 2 us test pulse | exactly 1 | 1 | 1 | 1 | met |
| its delay against the settled delay (ns) | 1 | 0.000 | 0.000 | 0.001 | met |
| threshold error after trim (fC) | 0.5 | 0.28 (worst of 20 samples) | | | met |
| threshold spread before trim (fC) | reported | 0.49 (sigma of 20 samples) | | | stretch |
| limiter offset at its input, 3 sigma (mV) | 5 | 4.9 (20 samples) | | | met |
| active power (mW) | 11 | 9.54 | | | met |
| powered-down current (uA) | 40 | | | 17.8 | met |
| time walk, 10 to 300 fC (ns) | 6 | 4.33 | 5.22 | 3.78 | met (stretch) |
| 300 fC short of 3x the 100 fC peak (%) | 1 | 42.9 | 48.9 | 45.8 | missed (stretch) |
| channel function, errors | 0 | 0 | 0 | 0 | met |
| preamp loop phase margin (deg) | 45 | 101.9 | 103.9 | 98.7 | met |
| bias start-up (us) | 1 | 0.116 | 0.132 | 0.108 | met |
| model peak against transistors (%) | 3 | | | | not built |
| INL over 0 to 300 fC, model (%) | 1 | | | | not built (stretch) |

The run ends in SIGNOFF OPEN: every row is met except those of the model, which is not
built yet, and the open items are in `signoff/pending`. The planted fault
(`tests/faults/pz1_zero_short.patch`) is caught by the tail row. The channel holds no logic,
so it has no logic fault. The stability bench also prints the preamplifier's open-loop gain:
882 at tt, 710 at ss_cold and 877 at ff_hot.

![Response at tt](doc/response_tt.png)

The plot shows the differential output for 100 fC in 1 ns and for 100 fC with the ion tail,
at tt on the schematics; `doc/plot_response.py` generates it. The ion tail's residue stays
inside the shaded 4% band from 40 ns after the peak. A pure 1 ns charge undershoots by
about 12%, since the tail doublet removes a tail that this charge does not have.

Large signals are the known weakness of this cut. The ion-tail doublet sits at the shaper
output to keep its noise small, so the four shaper stages carry the uncancelled pulse,
which is about four times the output, and they compress above about 100 fC. The design
notes in `doc/design_notes.rst` give this and the other failures met, and
`doc/design_review.rst` keeps the review findings with the runs that cover them.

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
| crossover, side A and B (MHz) | | 111.6, 111.6 | 119.0, 108.6 | 98.7, 109.0 |
| open-loop gain | | 780 | 600 | 703 |
| loop gain at 10 MHz (dB) | | 18.1 | 17.7 | 17.2 |
| share of Q/Cf at the peak (%) | | 85.8 | 86.4 | 84.2 |

The planted layout fault, `tests/faults/rf_via_missing.patch`, leaves out the via stack at
the input end of Rf. The LVS check catches it.

The channel configuration lists the layout of olotail_dualpre, so every channel testbench
simulates its extraction. Two testbenches were run that way with
`signoff sim signoff/olotail.toml BENCH --corner CORNER`, and again with `--schematic` on
the preamplifier's schematic, which no longer carries estimated wire loads:

| figure | corner | schematic | extracted preamplifier |
|---|---|---|---|
| charge gain (mV/fC) | tt | 2.103 | 2.097 |
| peaking time (ns) | tt | 12.56 | 12.62 |
| phase margin (deg) | ss_cold | 89.8 | 89.2 |
| open-loop gain | ss_cold | 712 | 712 |
| loop gain at 10 MHz (dB) | ss_cold | 16.4 | 16.2 |
| share of Q/Cf at the peak (%) | ss_cold | 85.6 | 85.4 |

## Commands

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy,
pytest and the klayout module, and the `signoff` command, which judges every row of the specification. Only a
`signoff` verdict of SIGNOFF PASS is signed off; the open rows are listed in
`signoff/pending`.

To run the whole channel at the typical corner on a fresh machine:

    make channel

To run the tests (unit tests, then every sign-off check over all corners):

    make test

`make fit` refits the shaper's two doublets to the ion tail (`model/tailfit.py`),
`make layout` draws the dual preamplifier, and `make signoff` draws it and then runs every
sign-off configuration. Runs leave their decks, logs and a table of figures
in `build/signoff/`.

Two records are run outside CI, and their results, failures included, are committed in
`doc/`. `make crossings` runs each block's shortest bench once at five corners where the
specification's ranges cross, and writes `doc/crossings.md`. `make wake-mismatch` runs the
wake rows over 20 fixed-seed mismatch samples at tt, ss_cold and ff_hot, and writes
`doc/wake_mismatch.md`. Their configurations are in `records/`, outside `signoff/`, so CI
does not run them. Each target calls `signoff run` with `-j 3` into `build/records/`, then
`records/record.py` writes the record from the run's `report.json` and `spec/` tables. The
target succeeds whenever the record is written, whatever the verdict, so you must read the
verdict and the rows in the record. A missing or unreadable report writes nothing and fails.
After a change to the circuits, run the target again and commit the new record.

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
