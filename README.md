# olotail

Olotail is a one-channel readout macro for wire proportional chambers on IHP SG13G2. A
negative avalanche charge on the wire is integrated by a charge-sensitive preamplifier,
shaped to a 13 ns pulse with the ion tail cancelled, and sent off chip as a differential
signal of 2 mV/fC on on-chip 500 ohm loads. A limiter, a 30 ns coupling and a trimmed
hysteresis comparator give the timing hit. The channel runs from 1.2 V (1.08 to 1.32 V,
-20 to 85 C), sleeps between beam spills and is ready within 2 us of enable.

This is the first cut: every block is transistor level on the PDK's sg13_lv MOS, rppd,
rsil and cap_cmim, simulated as schematics with junction areas and estimated wire loads.
Nothing is drawn yet.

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

RESULTS_TABLE

## Commands

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and the `signoff` command, which judges every row of the specification. Only a
`signoff` verdict of SIGNOFF PASS is signed off; the open rows are listed in
`signoff/pending`.

To run the whole channel at the typical corner on a fresh machine:

    make channel

To run the tests (unit tests, then every sign-off check over all corners):

    make test

`make fit` refits the shaper's two doublets to the ion tail (`model/tailfit.py`), and
`make signoff` runs the sign-off alone. Runs leave their decks, logs and a table of figures
in `build/signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel |
| benches/ | one ngspice testbench per specification row, and the trim command bench |
| model/ | the ion-tail doublet fit |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the fit and of the trim routine |
| doc/ | design review table and design notes |
