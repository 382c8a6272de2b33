Design notes
============

Each failure met while the first cut was designed, with its cause and its fix. Unless a
note names the sign-off run, its figures come from exploratory ngspice decks of the
design phase, which are not kept in the repository, at the corner named and with a
constant-gm stand-in for the bias currents. The README gives the sign-off figures.

Preamplifier open-loop gain near 110
------------------------------------

A plain NMOS cascode gave an open-loop gain of 108 at tt and let the cascode fall into
triode at ff_hot, where the output rests at only 0.36 V. The kit's short NMOS has an
intrinsic gain of 11 to 20 at L of 0.4 um or less, and the 1 mA input device has an
output resistance near 0.5 kohm, so a cascode multiplies too little. The cascode gate is
now driven by an amplifier that holds the input drain near 0.25 V (a regulated cascode).
The stability bench prints the open-loop gain: 957 at tt.

Slow cascode amplifier
----------------------

The first cascode amplifier ran at 5 uA. Its bandwidth was below the shaping band, so the
preamplifier output carried a slow component and peaked 19 ns after the charge instead
of 7 ns. It now runs at 100 uA and settles inside the shaping time.

Cascode amplifier noise
-----------------------

A source resistor that lifted the cascode amplifier's level added noise, which reaches
the output through the input device's low output resistance (ENC 3100 e at tt). The
resistor was removed, and the amplifier's width sets the level (0.26 V at tt, 0.18 V at
ff_hot, 0.33 V at ss_cold).

Tail doublet placed inside the shaper
-------------------------------------

With the ion-tail doublet between the first and second shaper stages, the node after the
doublet carries a signal about four times smaller than before it, and the kT/C noise of
its resistor to the gate bias dominated (ENC 3800 to 5100 e at tt). The doublet now sits
at the shaper output, where the signal is largest (ENC 2500 e at the shaper output).
The cost is that every shaper stage carries the uncancelled pulse, which peaks 4.4 times
higher than the output, so the stages compress above about 100 fC (in the sign-off run,
300 fC gives 1.71 times the 100 fC peak at tt). This is open and listed.

Shaper gain spread
------------------

The first shaper stages used 20 um input devices at 0.15 mA with a bench current source,
and the shaper gain moved by a factor of 3.4 between ss_cold and ff_hot, since each stage's
gain followed gm and the input device's output resistance. The input devices are now
60 um wide in weak inversion, so gm follows the constant-gm bias, and the first stage
uses a single tail. The corner spread is still to be closed.

Power-down leakage through the shaper networks
----------------------------------------------

While powered down, the shaper's last loads pulled their outputs to vdd, and current ran
through the 50 kohm tail doublet and the gate-bias diode into the held preamplifier
outputs (55 uA at ff_hot). A PMOS header on the last stage's loads, a switch on the
gate-bias diode, and clamps on the driver mirrors and the preamplifier's PMOS gate line
take the powered-down current to 17.7 uA at ff_hot.

Driver noise
------------

A closed-loop folded-cascode driver held its gain within 1% at every corner, but its fold
current sources added noise at the analog output (ENC 4990 e at tt against 2500 e at the
shaper output). The driver is now the open-loop current-mirror driver: a degenerated NMOS
pair, PMOS masters and 2x copies, with NMOS mirrors for the negative copies (ENC 2580 e at
tt at the output in the sign-off run).

Bias blocks
-----------

Mirrors whose copies had other finger widths than their master were 40 to 75% off, so every
mirror uses one finger width. A loop that set the driver's standing current sensed through
the same diodes that its common-mode loop drove, and the two loops oscillated at 14 to 18
MHz in the wake transient although the operating point looked right; idle states are now
taken from transients. A cascoded copy that fed the PMOS reference from its own bias had a
zero-current state with 13 mA in the output stage, and was removed.

Discriminator
-------------

A single crossed-mirror stage with under 1 fC of hysteresis regenerated too slowly on a
10 ns pulse, and needed 1.8 fC of extra charge. A resistively loaded PMOS preamplifier
with a gain of 3.4 now sits in front of it. The comparator's input tail was in triode at
ss_cold with an NMOS-diode input bias; a PMOS replica now keeps 0.22 V across it. The
DAC's Vgs/R loop settled in a leaky state with its bias off until its Vgs device was made
strong enough to hold its drain low.

ENC at ff_hot
-------------

With the preamplifier at 1 mA, the sign-off run gave 3053 e at ff_hot against the 3000 e
limit, with the input pair, the PMOS sources and the driver mirrors as the largest parts.
The preamplifier now runs at 1.2 mA (2922 e at ff_hot, 9.5 mW at tt). A longer tail in the
driver was tried first, but its mirror ratio moved with the longer channel and the driver
drew 1.5 mA more, so it was reverted.

Limiter offset
--------------

The new limiter_offset row found that the shaper output carries 3.3 mV sigma of DC offset,
because the four shaper stages are DC-coupled and the tail doublet passes 5% of their
offset. The limiter sat at 5.7 mV of 3-sigma offset against the 5 mV budget. The limiter
input is now coupled through 100 ns, and its first pair is 32 um2, so its 3-sigma offset
at the input is 4.9 mV over 20 samples of the whole channel.

Folded feedback resistor too long
---------------------------------

A probe cell with the 0.5 um rppd of Rf folded into eight legs of 24 um was reported by
`signoff extract` at 200.26 um, 4% over the schematic's 192 um, because the bends add
length. The PDK's rppd model adds its own allowance for each bend, (2/1.85 (w + 6 nm) +
ps) per bend, which is smaller than what LVS counts. The layout script now folds Rf into
four legs and shortens each leg by the model's allowance, so the extracted resistor
simulates at 192.0 um and LVS reports it within 1%.

Preamplifier settling component
-------------------------------

A 2 fC charge delivered only 75 to 77% of Q/Cf at the preamplifier's peak and the rest
arrived as a slow component, so the output decayed with 120 ns where Rf Cf is 100 ns. The
booster was not the cause: its gain stayed above 30 to 10 MHz. The PMOS output source
was. Its lower device sat in triode (0.15 V across it against a Vdsat of 0.17 V), so the
cascode saw only 540 ohm beneath it, and the cascode's gate line was fed through 22 kohm
with no decoupling. The 0.3 pF of Cgd from the output onto that line turned it into an
output conductance that rose from 1 to 10 MHz, which flattened the loop gain in the
shaping band. An ideal gate voltage on the cascode removed the flat region in the
exploratory runs. The preamplifier now carries 0.78 mA of its 1.2 mA in a degenerated
PMOS bleed source into the input drain, the output branch has one degenerated PMOS source
at 0.42 mA, and its gate line is decoupled by 2.4 pF. The single source also leaves the
output 0.35 V of swing at ss_cold, where the cascoded source left 0.26 V. The stability
bench now prints the loop gain at 10 MHz and the settling: the decay time constant is
within 3% of the replica Rf Cf at every corner.

Ion-tail doublet as the first stage's degeneration
--------------------------------------------------

With the doublet placed as the degeneration of a four-stage shaper's first stage and the
inner stages at 0.5 mV/fC, the ENC at ff_hot rose to 3705 e (exploratory ``signoff sim``
run). The doublet's gain between its zero (48 to 72 ns) and its pole (3 ns) falls to a
fifth of its HF gain, and most of the noise bandwidth lies there, so the split tails and
loads of the first stage and every stage behind it were referred to the input with that
loss. The split tails add their noise differentially through the whole degeneration,
unlike a single tail. The first stage now runs at 0.4 mA a side with 0.15 V of tail
degeneration and an HF degeneration of 0.38 kohm, for an HF gain of 2.1, the inner stages
run near 1 mV/fC, and one stage was replaced by a passive RC pole at the shaper output.
The ENC at ff_hot fell to 2727 e in the exploratory run.

Cascaded stages leave saturation at ff_hot
------------------------------------------

A last shaper stage with 0.4 V across its loads, fed from a stage with 0.3 V, compressed
3% at 300 fC at ff_hot. Its gate rose while its drain fell, so the gate-drain voltage
reached 0.34 V, above the threshold at 85 C. The last stage now keeps 0.33 V across its
loads and the middle stages 0.3 V, so every pair stays within 0.25 V of triode at 300 fC.

Driver copies in triode at 1.08 V
---------------------------------

Mirror copies of 1 um length, chosen for their output resistance, have a Vdsat of 0.26 V
at 1.1 mA. At ss_cold an output 0.3 V above vmid leaves only 0.24 V across the PMOS copy,
so the driver compressed by 6% at 300 fC. The masters and copies are now 0.7 um long and
1.75 times wider, with a Vdsat near 0.2 V.

Bias currents at ss_cold
------------------------

The constant-gm reference gives 0.65 times its typical current at ss_cold, and the shaper
stages and the driver lost a third of their linear range there. The bias block now adds an
equal share of a Vgs/R current (1.08 times typical at ss_cold and 0.9 at ff_hot) to the
shaper's and driver's bias, so their currents are 0.85 and 1.22 times typical at the
extreme corners. The preamplifier, the limiter and the discriminator keep the
constant-gm current, which holds their transconductance.

Second hit on large charges
---------------------------

With the channel linear to 300 fC, the function bench found two hits from 300 fC at tt. A
1 ns charge leaves a 12% undershoot after the tail-cancelled pulse, which recovers with
the 20 ns pole of the first pole-zero network. The limiter amplifies the undershoot into
saturation, and the 30 ns coupling turns its recovery into a positive bump of about
7.5 fC, 64 ns after the first hit. Lengthening the first pole to 35 ns removed the second
hit but raised the compression and needed a new doublet. The discriminator now holds its
output low for about 200 ns after each hit, from a one-shot of 0.8 pF and a 2.5 uA sink.

Power-down leakage of the wide tails
------------------------------------

An intermediate sign-off run gave 36.8 uA while powered down at ff_hot against the 40 uA limit. The
wider shaper tails and the 0.7 um driver copies leak about 14 nA per um at ff and 85 C,
and the shaper's masters were left floating while powered down. Clamps now pull both
shaper masters to vss while en is low (31.3 uA at ff_hot in the sign-off run).

Booster current held at 60 uA
-----------------------------

A booster at 120 uA halved its share of the output noise (8% at ff_hot), but its devices
no longer fitted the drawn preamplifier's placement, and LVS found the outputs shorted to
the substrate. It stays at 60 uA, where the ENC holds with margin.

Compression at 300 fC
---------------------

The charge sweep at 300 fC still falls 5 to 7% short of three times the 100 fC peak, and
100 fC stays within about 1% of the gain at 10 fC. Five arrangements were simulated, with
the ENC at ff_hot and the compression at tt, ss_cold and ff_hot (exploratory
``signoff sim`` runs):

.. list-table::
   :header-rows: 1

   * - arrangement
     - ENC at ff_hot (e)
     - compression at 300 fC (%)
   * - four stages, doublet in the first, inner stages at 0.5 mV/fC
     - 3705
     - 4.1 at tt
   * - four stages, inner stages near 1 mV/fC, constant-gm bias
     - 2922
     - 4.2, 5.9, 9.7
   * - three stages and an RC pole at the output, constant-gm bias
     - 2680
     - 5.1, 8.8, 7.0
   * - the same with the flattened bias (the design)
     - 2727
     - 5.1, 7.4, 5.6
   * - the RC pole moved behind the first stage, gain 1.75
     - 3105
     - 3.2, 4.5, 3.5

The swing at 1.08 V sets the limit. A resistively loaded pair can swing about a quarter of
the voltage across its loads linearly, and about 0.3 V can be spent there before the next
pair or the driver leaves saturation, so a stage carries about 75 mV a side linearly.
300 fC needs about 150 mV a side at the last stage and 0.3 V a side at the driver output.
Raising the inner levels for linearity raises the ENC, because every stage behind the
doublet is referred to the input through the doublet's mid-band loss. The row stays
stretch and is listed.

Output offset from mismatch
---------------------------

With the doublet in the first stage, the offsets of the later stages reach the output at
full DC gain, where the first cut's output doublet passed 5% of them. Over 20 mismatch
samples at tt the differential DC offset at the driver output is -66 to +90 mV at 3 sigma
about a mean of +12 mV (new reported row output_offset, sign-off run). The limiter is AC-coupled and does not see it, but it takes up to
a tenth of the 0.3 V a side that 300 fC needs, so a sample at the edge compresses earlier
than the nominal channel. The linearity rows are run without mismatch. An offset loop
around the shaper, or a second, AC-coupling doublet at its output, would remove it, and
neither is built yet.

Floating nodes while powered down
---------------------------------

The wake-mismatch record stopped at one sample of ss_cold, whose operating point did not
converge (``make wake-mismatch``, ngspice reported trouble at the detector node). The new
hold-off's timing node and the feed node of the Vgs/R branch had no path to a rail while
powered down, since both are biased only by currents that power-down switches off. Each
now has an NMOS switch to vss while en is low, and the sample converges. In the rerun two
other ss_cold samples stopped the same way, with every node at NaN from the first operating
point. With 1 Tohm shunts on every node (ngspice's rshunt) they converge, so the
wake-mismatch configuration sets that option; it adds picoamps. The sign-off runs do not
need it.

Trimmed threshold drifts with the shaper's gain
-----------------------------------------------

The trim bench now drives the whole channel, with the extracted preamplifier, through the
injector. In its run over the 20 mismatch samples at tt (``signoff sim
signoff/olotail.toml trim --corner tt -j 2``), every sample trims to within 0.075 fC of
5 fC at 27 C. The kept code's threshold then rises by 0.50 to 0.80 fC at 85 C and falls by
0.30 to 0.55 fC at -20 C, so the error after trim is 0.425 to 0.825 fC and 17 samples miss
the 0.5 fC limit. The spread before trim is 0.41 fC (sigma).

Exploratory runs with 5 fC injected at the kept code of samples 1 and 2 show the cause. The
preamplifier output stays within 0.3% from -20 to 85 C, but the shaper output falls by 16%
and the limiter gain by 14 to 16%, so the pulse at the comparator input falls by 28 to 29%.
The DAC voltage falls by only 12 to 14%, because the DAC was designed to follow the limiter
alone, against a shaper pulse of fixed size. The comparator also needs 4 to 6.5 mV of
overdrive above the DAC voltage, about a fifth of the threshold, and this part differs
between samples. Sample 1 at code 17 gives:

.. list-table::
   :header-rows: 1

   * - quantity
     - -20 C
     - 27 C
     - 85 C
   * - shaper output for 5 fC (mV)
     - 5.40
     - 5.00
     - 4.51
   * - limiter output for 5 fC (mV)
     - 48.8
     - 42.7
     - 35.1
   * - pulse at the comparator input (mV/fC)
     - 6.71
     - 5.87
     - 4.81
   * - DAC voltage (mV)
     - 26.1
     - 24.5
     - 22.5
   * - 50% point in the 20-sample run (fC)
     - 4.625
     - 4.925
     - 5.475

A different trim procedure cannot recover this, because the threshold moves by
0.80 to 1.35 fC between -20 and 85 C, so even a threshold centred between the two ends
would leave 0.40 to 0.68 fC. The DAC voltage must fall with the whole chain, about 28% from
-20 to 85 C (-0.27%/K) where it now falls 14%, or the shaper's gain must be held flat so
that the DAC only needs to follow the limiter.

The DAC now follows the whole chain. A constant-gm current, which rises with temperature,
is taken off the unit diode's Vgs/R current through a 0.35 um by 2 um PMOS copy of the
DAC's 5 uA feed, about a third of the unit current, and the Vgs/R resistor is shortened
from 85 to 63 kohm to keep code 14 near 5 fC. The threshold voltage of code 14 then falls
30% from -20 to 85 C, where it fell 15%. In the trim run over the 20 samples
(``signoff sim signoff/olotail.toml trim --corner tt -j 5``), the error after trim is 0.025
to 0.275 fC and the spread before trim 0.48 fC (sigma). A first choice with 1 uA taken
off (0.4 um) stopped the wake bench at ff_hot with a time step too small when the hit rose,
so the smaller copy was kept, and the wake rows are met at every corner with it.

Gain at 100 fC at ff_hot
------------------------

The sign-off run of the previous revision gave 100 fC 1.24% short of the 10 fC gain at
ff_hot, against 1%. Node peaks of the gain testbench at ff_hot showed the first stage
losing 0.50%, the third 0.35% and the driver about 0.35%, each in the part of its
degeneration that is the pair's own 2/gm. Three arrangements were simulated at ff_hot
(exploratory ``signoff sim`` runs of the linearity, gain and tail testbenches):

.. list-table::
   :header-rows: 1

   * - arrangement
     - 100 fC short of the 10 fC gain (%)
     - gain (mV/fC)
     - residue (%)
   * - driver pair 200 um in place of 100 um
     - 1.13
     - 1.89
     - 2.57
   * - first shaper pair 160 um in place of 80 um
     - 1.01
     - 1.77
     - 2.31
   * - both, and the third shaper pair 160 um
     - 0.97
     - 1.86
     - 2.35

The last was kept. At tt and ss_cold it gives 0.94% and 0.92%, an ENC of 2580 e and
2433 e, and 2829 e at ff_hot, where the previous revision gave 2814 e.

Model of the preamplifier's open loop
-------------------------------------

A single-pole open-loop gain fitted to the loop probe of the stability testbench needed an
input capacitance of 8 to 10 pF, and the model's 100 fC peak came out 12% low. The
booster's doublet bends the open-loop gain between 3 and 30 MHz, which one pole cannot
follow. The model testbench now opens side A's loop for AC only (1 GH to the input, the
feedback end on AC ground), fits the open-loop gain with the booster's doublet and a
cascode pole, and takes the input capacitance, 0.8 pF, from the same run. The model's peak
then agrees with the transistors within 1% at every corner.

Model threshold from the limiter output
---------------------------------------

With the limiter's gain taken at its output, the model put 5 fC at code 28 where the
transistors trim to about code 14. The discriminator's 0.4 pF coupling divides the pulse
against the comparator's input capacitance, and the limiter's own 100 ns coupling trims it
further. The model testbench now fits the transfer from the shaper output to the
comparator inputs, with both couplings and two poles.

Time step at the hit edge
-------------------------

The wake-mismatch record of this revision first stopped in one of its 60 runs (tt sample
4) with a time step too small at the rising hit edge of the settled pulse, reported on the
node en. The same deck runs through with a gmin of 1e-13 in place of the default 1e-12, or
with a largest step of 0.2 ns in place of 0.5 ns, and gives one hit for each pulse. The
record's configuration now sets the smaller gmin. The wake testbench of the sign-off run
keeps the default and runs through at every corner.

Trim on detector charge
-----------------------

Three failures were met while the trim bench was moved to charge on the wire. The figures
come from ``signoff sim signoff/olotail.toml trim --corner tt`` runs and from hand runs of
their decks, at tt sample 1.

The first injector measurement integrated the current through the injector's input plate
over a 1 ns fall of tp and gave 49.39 fF, where the plates' own voltages gave 50.71 fF. The
run took only 62 time points, a few of them across the edge, and the simulator's current
samples do not integrate to the charge that its integration method moved. A largest step
of 0.05 ns gave 50.65 fF but took 25 s. The bench now measures with a 20 ns ramp, whose
current is nearly flat, with a largest step of 0.5 ns: 50.708 fF in 6 s.

With the wire scans added, a sample took 16 ngspice runs and 3.6 minutes of one core. Each
operating point started from zero and took gmin stepping, about 3 s of a 6 to 15 s run. The
first run now prints its operating point and every later run starts from it with
``.nodeset``. The levels agree within 1 uV, the figures of two samples were unchanged, and
a sample of the four-sample check run took 2.1 minutes.

The bracketing codes were first scanned in windows that stopped one scan step short of
5 fC. A code whose threshold lay within that step of 5 fC, as the upper code did in sample
1 (5.025 fC), moved its window and cost a run. The windows now end at 5 fC, where the
binary search has already seen the lower code fire and the upper one stay quiet.

Drawn preamplifier at other sizes
---------------------------------

The layout script was rewritten so that positions follow the device sizes, and it was
drawn with other sizes of the booster, bleed, cascode and output source and with 30, 46 and
54 input fingers a side, each run through DRC and ``signoff extract``. Each failure below was
met there and fixed in the script.

- Via fields larger than 3 by 3 under the input feed broke V2.b1, which asks for 0.29 um
  between vias in one direction. Large fields now use that spacing between rows.
- With the output source split over two rows, the well tie's Metal1 riser crossed the bleed
  resistor and shorted it to vdd (LVS). The riser now runs right of the source resistors.
- Four PMOS rows left their middle more than 20 um from a well tie (LU.a). A tie row now
  follows every two PMOS rows.
- A 200 um booster pushed the cascode past the output source, so no riser could join the
  cascode drains to the output drains. The cascode is now placed first, and the booster's
  sources reach the substrate tie below it directly, because its source rail can no longer
  run under the cascode to the ground spine.
- With the load moved into a row of its own on the left, the vcna line no longer crossed the
  cascode's gate bar, which was left open (LVS). The line now spans the gate bar too.
- An NMOS row wider than the array ran into Rf. The gate lines, and Rf beyond them, now end
  right of the booster.
- A booster of six 10.5 um fingers left a Metal2 notch of under 0.21 um in the drawn block
  (DRC rule M2.b), while 10 um, 9.5 um and 9 um fingers draw clean. The 66.5 um booster is
  drawn as seven 9.5 um fingers.

The finger-order testbench was first refused by the sign-off run, because a command bench
that names a cell must read ``$SIGNOFF_NETLIST``. It now compares the input width of the
extracted netlist with the measured GDS, so it also fails when the two are not the same
layout.

Second hit after large charges
------------------------------

Charges of 1 to 10 pC on the wire fired the discriminator two or three times (exploratory
``signoff sim`` runs of a 300 fC, 1, 3 and 10 pC train on the schematics). At tt, 3 pC fired
at 4 ns and again at 370 ns, and 10 pC at 5, 764 and 1025 ns. The preamplifier output rested
on the rail for 0.36 us after 3 pC and 1 us after 10 pC, because only the 100 kohm of Rf
returns the charge once the loop has opened. While it rested there, the first pole-zero
network passed a steady level to the shaper, and the end of that level left the limiter's
100 ns coupling charged, so its recovery crossed the threshold after the 200 ns hold-off.

An overload now resets the preamplifier. The input drain da sits near 0.25 V while the loop
is closed and moves to the rail once the output saturates, for either sign of charge, so a
minimum inverter on da flags it at every corner. The flag closes a switch across each
feedback network, and the preamplifier's own output current clears the charge in about
25 ns for 10 pC. The flag also fires the hit, so an overload gives one hit whose hold-off
runs from its end. With the reset, tt gave one hit for each charge, but ff_hot still fired
twice for 1 and 3 pC. At 1 pC the preamplifier does not saturate, yet the shaper's 12%
undershoot drives the limiter into saturation, and the limiter's 100 ns input coupling
recovers about 175 ns after the hit, which is after the hold-off of 150 ns at ff_hot
(0.8 pF discharged by a constant-gm current). A firing, or an overload, during the hold-off
now lifts its timing node again, so the hold-off ends only after the discriminator has been
quiet for its whole length. Normal charges fire once and see the same dead time as before.
The channel testbench now sends 1, 3 and 10 pC as well and prints the dead time after 300 fC
and after 10 pC.

The crossings record then stopped at ss_cold_high (ss, 1.32 V, -20 C): the operating point
of every enabled channel deck failed in gmin and source stepping, and ran through with the
reset switches' gates tied low. A reset held for as long as da is high closes a loop through
the preamplifier, and the stepping found no path to the one solution with the switches open.
The reset now runs as a pulse of about 40 ns from the rising edge of the flag (an RC delay
of 200 kohm and 0.29 pF and a NOR gate), which is low at DC whatever the flag is, so the
loop is open for the operating point. The flag still fires the hit for as long as it lasts.
One hit for each of 1, 3 and 10 pC holds at every corner with the pulse.

Saturation margins at 1.08 V
----------------------------

The new margins testbench prints, for a 300 fC charge, the worst Vds - Vdsat of the
preamplifier, shaper and driver devices of the signal path, of the bias block's output
devices and of the discriminator's bias devices. Its first run on the schematics showed
the driver's input pair at -30 mV and the bias block's outputs at -51 mV at ss_cold, the
discriminator's tail at -37 mV at ss_cold, and at ff_hot the preamplifier's input device
and cascode at 21 and 16 mV and the shaper's last pair at -75 mV. The repairs, in the order
they were made:

- The bias block's cascode gate came from 10 uA on 15.6 kohm, which falls with the
  constant-gm current at ss_cold. It now comes from one PMOS diode of a sixth of the outputs'
  W/L, whose extra overdrive tracks theirs. A first choice of a sixteenth put the gate at
  50 mV at ff_hot and left the cascodes in triode. The Vgs/R copies were also run at twice
  the width, since they carry 1.7 times the core's current at ss_cold.
- The discriminator's input level came from 5 uA on 50 kohm. It now drops 75 kohm, and the
  tail devices are 1 um long, so the tail keeps 63 mV at ss_cold.
- The preamplifier's output rested at its input's level, one Vgs, which at ff_hot is 0.37 V
  for an input device and a cascode that each need 0.17 V. A resistor from each input to vss
  now draws its current from the output through Rf, so each output rests higher than its
  input by the ratio of Rf to it. A first version drew 0.7 uA from each input through a small
  NMOS mirror of the preamplifier's bias, which lifted the output most at ff_hot, but its
  noise current more than doubled the parallel noise (ENC share 656 e against 259 e at tt in
  the model testbench). A 480 kohm rppd gives 21% (77 to 104 mV over the corners) with a
  noise current of a fifth of Rf's. The cascode is 250 um wide and the booster 66.5 um, which
  lifts its set point. The booster loads then had 17 mV at ss_cold, so the output source's
  master and copies carry 50 mV of degeneration in place of 0.1 V, which costs about 2% of
  ENC at ff_hot and lowers the open-loop gain at ss_cold.
- The driver's PMOS masters and copies are 1.5 times wider, which lowers their Vsg and gives
  the input pair's drain 30 mV more.
- The shaper's last stage took half Vgs/R and half constant-gm current like the others, so
  its load drop was 0.12 V larger at ff_hot than at ss_cold. The last pair needs a small
  drop at ff_hot and the driver a large one at ss_cold, so stage 3 now takes three quarters
  of Vgs/R. This moved the last pair from -68 to -38 mV at ff_hot and the driver from 12 to
  36 mV at ss_cold.

The shaper's last pair is still short of the 50 mV aim at ff_hot. A resistively loaded NMOS
stage fed from another keeps about Vgs + D_in - D_out across it, where D is a load drop,
and the driver keeps D3 + Vgs - Vsg. The drops trade room between the stages and the driver
and cannot add it, and Vgs is lowest at ff_hot. At 300 fC the last pair uses about 240 mV of
its rest margin at every corner. A DC current through the last RC pole, from matched PMOS
and NMOS sources, would shift the driver's input without touching stage 3, but at the
80 uA needed its noise would take the ENC at ff_hot past 3000 e, which is 2912 e with the
repairs. PMOS current-source loads with a common-mode loop in the last stage are the
remaining route, and they are not built.

Model built from the channel run
--------------------------------

The model's large-signal peaks were its 5 fC peak times the ratios of the whole-channel
transistor sweep, and its noise was the channel's own output spectrum recombined, so the
model could not disagree with the figures it was compared with. Its parameters now come
from simulations of the blocks alone, and a separate transistor run of the whole channel
at the same corner is only compared. The large-signal transfers are placed where they occur
in the chain: the preamplifier's DC output swing after the preamplifier, the transfer of
each shaper stage after that stage's linear section, and the driver's DC transfer ahead of
its linear section.

The shaper stages are measured on a train of preamplifier pulses (5 to 500 fC and -100 and
-300 fC) through the shaper alone, with the driver and limiter as its load, because their
transfer at signal frequencies differs from their DC transfer. The first stage is
degenerated by R1 at DC and by R1 parallel R2 with C2 at signal frequencies, so its fitted
gain rises from 0.13 at DC to about 1.7 between the doublet's zero and pole. The third stage
drives the output RC, which takes its drain swing down at signal frequencies: its DC
transfer alone took 5.2% off 3 times the 100 fC peak at 300 fC at ff_hot, where the whole
channel loses 5.2%, and on pulses it takes 2.6%. Each stage's map sets the measured output
peak against the peak of its fitted linear section driven by the measured input, so the
model, which drives each section with its own input, meets the measured peaks. The driver
is loaded by its resistors and pads alone, so its DC transfer holds: at the shaper's
300 fC pulse peak it predicts a loss of 2.12%, 3.46% and 1.56% at tt, ss_cold and ff_hot,
and the pulses show 2.26%, 3.36% and 1.52%.

In the exploratory ``signoff sim signoff/olotail.toml model`` runs of this revision, one
for each corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - model 100 fC peak against the channel run (mV)
     - 200.0 / 198.7
     - 210.3 / 209.3
     - 187.5 / 186.1
   * - difference (%)
     - 0.65
     - 0.48
     - 0.76
   * - model 300 fC peak against the channel run (mV)
     - 572.4 / 566.3
     - 586.2 / 579.0
     - 534.7 / 529.4
   * - difference (%)
     - 1.07
     - 1.24
     - 0.99
   * - 300 fC short of 3x the 100 fC peak, model / channel run (%)
     - 4.61 / 5.01
     - 7.08 / 7.78
     - 4.96 / 5.18
   * - INL over 0 to 300 fC, model (%)
     - 1.68
     - 2.71
     - 1.86

The model compresses 0.2 to 0.7 points less than the channel. The shaper and driver of the
pulse runs, driven with the preamplifier's linear pulses, compress 4.60, 7.18 and 4.93%,
within 0.1 point of the model, so the rest lies in the preamplifier's response to a large
charge, which its DC swing does not show (the swing is linear to 0.49 V at tt).

Model noise at 20 and 40 pF
---------------------------

The preamplifier's series noise is taken from its open loop: side A's loop is held for DC
only and its input driven through 1 F, and for the noise side B is opened the same way with
its input on AC ground. The differential noise referred to the drive is then both sides'
own series noise, and side A's output alone adds the noise that both sides share through
their bias lines. The shared part is large, 11.7 nV/rtHz at 1 MHz at tt against 1.5 nV/rtHz
of each side's own, and cancels in the channel as far as the dummy load matches the detector
as the input sees it. The model carries each side's own noise through its own input
admittance and the shared noise through the difference of the two sides' transfers. The
parallel noise is the preamplifier alone with no wire capacitance, less this series part,
taken as white from the band around its least series share (1 to 300 kHz at tt, 46.6 kohm of
thermal noise there, the two Rf and the bias resistor). The shaper's noise is taken at its
output with its inputs driven from the impedance at the preamplifier output, and the
driver's at its output with its inputs driven from the shaper's output impedance, each
through noiseless resistors. In the same exploratory runs, against noise.sp's method on the
whole channel:

.. list-table::
   :header-rows: 1

   * - figure (e rms)
     - tt
     - ss_cold
     - ff_hot
   * - ENC at 20 pF, model / channel run
     - 2544 / 2579
     - 2405 / 2432
     - 2780 / 2828
   * - ENC at 40 pF, model / channel run
     - 3948 / 4078
     - 3684 / 3801
     - 4292 / 4420
   * - shares at 20 pF: series, parallel, shaper, driver
     - 1790, 259, 1430, 1074
     - 1755, 245, 1328, 940
     - 1928, 275, 1559, 1227

The model is 1.1 to 1.7% low at 20 pF and 2.9 to 3.2% low at 40 pF, inside the 10% aim.
In the sign-off run of 6aa22ad, with the repaired preamplifier, its level-shift resistors and
the gate resistance, the model gives 2620 / 2455 / 2863 e at 20 pF against the noise bench's
2652 / 2478 / 2908 e (tt / ss_cold / ff_hot), and 4093 / 3782 / 4442 e at 40 pF against
4239 / 3911 / 4588 e, 0.9 to 1.6% and 3.2 to 3.4% low. Its shares at 20 pF are 1839, 292,
1476 and 1105 e at tt (series, parallel, shaper, driver).
The impedance used for each block's source is taken at 10 MHz in the front end, with the
next block still on the node, which leaves out part of the source's frequency dependence.

Failures met while moving the model to block simulations
--------------------------------------------------------

The threshold deck at the shaper's real output level needed gmin stepping, and ngspice's
message split a printed value, so the bench found no threshold_26. ngspice's messages now go
to a file of their own, and values printed with a plot name are read too.

The driver's source network was a resistor in series with a capacitor where the shaper's
output impedance is capacitive, which left the driver's inputs floating at DC. Its DC sweep
spent 5 minutes in gmin stepping and failed. A capacitive impedance is now a resistor
parallel a capacitor.

The channel run's noise analysis after ``save v(outp) v(outn)`` gave no data, so the noise
runs now come before the transients.

With side B closed in the open-loop noise run, the noise both sides share was counted as
each side's own, and the parallel noise came out negative (-6 pA2/Hz at 1 kHz). Opening both
sides separates the two. Opening side B for the gain too changed the open-loop fit (a0 627
and a 65.6 ns pole, against 643 and 81.8 ns), since side B then answers side A's drive
through the bias lines, so the gain is taken with side B closed as in the channel.

The parallel noise taken at every frequency rose to 13 times the thermal level between 2
and 16 MHz, where it is the small difference of two large numbers. It is now taken as
white from the band where the series part is at most half of the preamplifier's noise.

One pole for the third stage left a log error of 0.128, because its load holds the output RC,
and two poles for the driver 0.057. The third stage now has a zero and two poles (0.005),
and the driver three poles (0.006).

The shaper's pulses were first driven through the impedance at the preamplifier output,
but that impedance already holds the shaper's own input, and the pulses are the loaded
node's voltage, so every stage saw about 3% less. The pulses now drive the inputs straight,
and the impedance is kept for the noise run.

Model fits taken from the front end's run
-----------------------------------------

The shaper's and driver's linear sections were fitted to ratios of the transfers at their
ports in one AC run of the whole front end, and the comparator's transfer came from the same
run, so the model's gain was that run's gain fitted again. Each section is now fitted to an
AC run of its block alone, and each block is driven at the levels and from the impedance that
the block before it gives. The preamplifier with the detector and the shaper as its load gives
those for the shaper alone, which carries the driver and limiter as its load. The shaper alone
gives those for the driver alone. The timing path alone, driven through the shaper's 1 kohm
output resistors at code 14, gives the transfer to the comparator inputs. The whole channel's
transfer from the detector is now simulated in the compared run only, and the model testbench
prints the largest difference from the model's linear chain where that transfer is at least a
tenth of its largest (transfer_err_pct). The largest difference, 9.5 to 10.3%, lies at the top
of that band (59 to 83 MHz), and the rms difference over it is 3.1 to 3.5%. At tt the
block-alone sections agree with the old fits within 0.1%, because both are ratios of node
voltages in the same loaded network: the linear gain is 1.9480 mV/fC against 1.9484. The
model_gain testbench runs the four block decks without noise or pulses, in 16 s at tt in
place of about 40 s.

Nothing judged the stage maps. Without them every row was still met and the INL stretch row
fell from 1.41% to 0.61%. The new row model_300 holds the model's 300 fC peak within 3% of the
whole-channel run. Without the maps the model gives 574.3 mV at tt against 550.3 mV on
transistors (4.4%), which the row catches, and a unit test squeezes the stage pulses and drops
the maps.

The first five-corner run with the row showed the model's 300 fC peak 1.0 to 2.3% above the
transistors (2.28% at ss_hot), while its 100 fC peak was within 1%. The preamplifier's dc swing
is linear to about 0.49 V, but a 300 fC charge through the preamplifier alone peaks 1.5% short
of its linear response at ss_hot (0.5% at tt), and the shaped peak loses the same share. The
preamplifier deck now drives the detector with the shaper's pulse train (5 to 500 fC and -100
and -300 fC in 1 ns), and the preamplifier's peaks set its map over that range, joined to the
dc swing beyond it. Its transient takes steps of up to 0.5 ns, which moves the peaks by 0.03%
against 0.2 ns in half the time.

In the run ``make model-records`` on revision 69f82be, which is
``signoff sim signoff/olotail.toml model model_gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 2 --out build/sim/model5`` (7.8 minutes on a shared machine):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model 100 fC peak against the channel run (%)
     - 0.41
     - 0.15
     - 0.74
     - 0.01
     - 0.62
   * - model 300 fC peak against the channel run (%)
     - 0.76
     - 0.62
     - 0.76
     - 0.63
     - 0.97
   * - 300 fC short of 3x the 100 fC peak, model (%)
     - 4.30
     - 6.04
     - 5.20
     - 4.75
     - 4.11
   * - INL over 0 to 300 fC, model (%)
     - 1.50
     - 2.18
     - 1.76
     - 1.81
     - 1.45
   * - model_gain (mV/fC)
     - 1.948
     - 2.119
     - 1.620
     - 2.320
     - 1.792

The row model_gain is missed at ss_hot (1.620 mV/fC) and ff_cold (2.320 mV/fC) in this run.
The model follows the blocks, whose gain still spreads over the corners on this revision.

The pile-up record counted the blocking capacitor's baseline shift as pile-up, because it took
each peak from 0 V (-0.45 mV at tt, 3.2 of the 5.0 points of its piled-up share), and its
spectrum, a mean of 100 fC of ion-tail charge, peaked like about 30 fC in 1 ns and reached 2%
compression at most. Each peak is now taken from the shifted baseline, and the spectrum's mean
is set at each corner so that its pulse peaks as high as 100 fC in 1 ns (309 to 350 fC). The
pulses at its 99th percentile lose 6.6 to 12.6% to the compression.

Trimmed threshold on the wire at 85 C
-------------------------------------

The first sign-off run of the repaired channel gave an error after trim of 0.075 to
0.625 fC over the 20 samples, with sample 16 at 0.625 fC at 85 C. On the wire the kept
code's threshold fell by 0.17 fC on average at -20 C and rose by as much at 85 C, and
sample 16, whose code 14 sat 1.05 fC above 5 fC before trim and which kept code 9, added
its own 0.45 fC at 85 C. The DAC now takes half of its unit current, in place of a third,
as a constant-gm share, so its threshold falls faster with temperature, and its Vgs/R
resistor is 56 kohm in place of 63 to keep code 14 near 5 fC. Over the first 16 samples
(exploratory ``signoff sim signoff/olotail.toml trim --corner tt --samples 16``) the error
is then 0.025 to 0.425 fC, with the 85 C end at -0.1 fC on average. A smaller share that
centres the 85 C end would move sample 16 past 0.5 fC, so the share balances it against
samples 5 and 15 at -0.375 fC.

Tuning seeds
------------

Design values that depend on mismatch are tuned on the mismatch seed base 3 (``signoff sim
signoff/olotail.toml trim --corner tt --seed 3 --samples 3 -j 3``, samples 30001 to 30003,
and ``--samples 6`` for the offset testbench). The sign-off's 20 samples (seed base 0) only
judge. The DAC's constant-gm share of the previous revision was set by balancing sign-off
samples 5, 15 and 16 against each other, and that share is gone with the new DAC reference.

Threshold over the supply
-------------------------

The trimmed threshold followed the supply. With code 14 at 27 C (exploratory decks of the
whole channel at tt without mismatch, the pulse of 5 fC at the comparator's inputs against
the DAC voltage), the pulse at the comparator rose 27% from 1.08 to 1.32 V and the DAC
voltage 7%:

Gain over supply and temperature
--------------------------------

The gain rows hold at five corners since the slow and fast corners were split into cold and
hot ends. Before, the three corners paired slow with cold and fast with hot, and the
temperature term cancelled the process term. The budget testbench (``make budget``,
``doc/budget.md``) takes the peak of a 10 fC pulse at each block's output, so each block's
gain is a ratio of peaks and the gains multiply to the channel's gain. On the circuits of
revision fb15871 it gave these channel gains (mV/fC) and spreads:

.. list-table::
   :header-rows: 1

   * - quantity, 1.08 / 1.2 / 1.32 V
     - previous revision
     - this revision
   * - limiter bias from the bias block (uA)
     - 9.48 / 9.98 / 10.41
     - 9.48 / 9.98 / 10.41
   * - shaper output for 1 fC (mV)
     - 0.428 / 0.455 / 0.479
     - 0.422 / 0.448 / 0.472
   * - limiter gain at 10 MHz
     - 8.57 / 9.41 / 10.20
     - 8.48 / 8.51 / 8.54
   * - DAC voltage at code 14 (mV)
     - 22.1 / 22.9 / 23.7
     - 21.4 / 21.5 / 21.6
   * - DAC voltage over the pulse at the comparator per mV at the shaper output (mV)
     - 2.35 / 2.11 / 1.95
     - 2.008 / 2.011 / 2.022

Three causes were found, in this order of size:

- The bias block's current rises 9.8% from 1.08 to 1.32 V. The limiter's two pairs run in
  moderate inversion, so its gain rose 10% with it, while the DAC took off a constant-gm
  share and fell 1.6%.
- With a fixed bias current the limiter's gain still rose 8%. The second tail sat at a
  source that follows the supply (its current rose 12%), and the first pair's drain moved
  with the supply, so its output resistance of about 35 kohm against the 6.3 kohm loads
  changed by 20%.
- With a fixed bias current the DAC rose 8.5%. The NMOS of its tenth copy had 0.5 V across
  it at its input and vdd - Vsg at its output (its current rose 8.3%), and the feed of the
  Vgs device sat 0.18 V below vdd at 1.08 V.

The limiter now runs on its own reference. XM0 carries a copy of the current that its own
Vgs, less the Vgs of the eight-finger XN0, drives through XR0, with a share of Vgs/R beside
it, and the tails copy XM0. Its PMOS mirror is a low-voltage cascode, so both halves keep
their drains at one level. The first pair is cascoded from a ladder taken from vss, and the
second tail is cascoded from vlb. The bias block's current only starts the reference, and
stops it while powered down. With the bias current fixed the gain moves 0.5% from 1.08 to
1.32 V and 2% from -20 to 85 C (8.54, 8.59, 8.71). The DAC runs on a Vgs/R reference fed from
a copy of its own output, with XM1 near its zero-temperature-coefficient point, and the
units copy the reference's own 100 fingers. Its current moves 0.5% over the supply and 0.6%
over temperature.

The rest of the movement in the channel is the shaper's: its pulse per fC rises 12% from
1.08 to 1.32 V at 27 C and falls 19% from -20 to 85 C. The DAC now holds its voltage over
temperature, which is right for a pulse that is flat at the limiter's input, and the trimmed
threshold will follow the shaper until its gain is set by ratios. In the trim run on the
tuning seeds of this revision (``signoff sim signoff/olotail.toml trim --corner tt --seed 3
--samples 3 -j 3``) the signed errors at the four ends spread by only 0.03 to 0.06 fC
(sigma) between samples, but their means are the shaper's: -0.2 fC at -20 C and 1.08 V,
-0.7 fC at -20 C and 1.32 V, +1.0 fC at 85 C and 1.08 V, and +0.3 fC at 85 C and 1.32 V.

DAC temperature share on the shaper of ratios
---------------------------------------------

With the shaper whose gains are set by ratios and the cascoded bias core merged, the same
exploratory decks at tt give, for -20, 27 and 85 C at 1.2 V: shaper output 0.439, 0.437 and
0.414 mV/fC, limiter gain 9.88, 9.98 and 10.10, and a pulse at the comparator of 4.742, 4.746
and 4.531 mV/fC. The pulse per fC is flat to 27 C and 4.5% lower at 85 C. XM1 of the DAC is
now 0.5 um by 3 um, where its Vgs, and the threshold voltage, falls 4.8% from -20 to 85 C
(DAC alone, 0.260, 0.255 and 0.248 uA at code 14), which splits the difference at the two
ends to about 2% each (0.1 fC). Over the supply at 27 C the shaper output still rises 10.8%
(0.413, 0.437 and 0.458 mV/fC at 1.08, 1.2 and 1.32 V), the bias block's current 4.0%, the
limiter's gain 1.9% and the DAC voltage 0.5%.

Local references tried for the limiter
--------------------------------------

- A self-biased beta multiplier (K = 8, PMOS mirror of 4 to 8 um, NMOS of 1 to 8 um) moved
  its current by 3 to 6% from 1.08 to 1.32 V. The K-times device's drain follows the supply,
  and its DIBL moves the difference of the two Vgs.
- Difference-of-Vgs cells fed from the bias block's current pass 0.17 to 0.35 of the feed's
  change, and a stack of two Vgs and a feed does not fit 1.08 V when the devices run in
  strong inversion.
- A Vgs/R reference for the limiter moved 1.1% over the supply and let its gain fall 48%
  from -20 to 85 C, because the pairs' gm follows 1/T at a flat current.
- The difference-of-Vgs reference alone made the gain rise 33% from -20 to 85 C. A Vgs/R
  share beside it (XRP) flattens that to 2%.
- The ladder that sets vlb and vcg first took its current from the bias block through an
  NMOS sink and a PMOS copy, which moved vcg by 30 mV over the supply. It now copies the
  reference's cascoded mirror.
- The cascode gate of the reference's mirror first came from a copy of the reference, which
  left a second zero state that the start-up current could not leave. It comes from the
  bias block's current, which only sets a gate.

Limiter reference at ss_cold
----------------------------

The first cut of the limiter's reference left the powered-down operating point unsolved at
ss_cold (``signoff sim signoff/olotail.toml wake power_down --corner ss_cold``: source
stepping failed, and the transient operating point stopped with a time step too small).
With ib off, the mirror's cascode gate pk rested one Vth below vdd and left pr, pf and pl
between two devices that were off. XKP now pulls pk low while ib is off, and XPS opens the
cascode bias branch, so the pull-down draws no current. A pull-down alone drew 17 uA at
ss_cold while powered down (20.4 uA against 3.6 uA).

The reference then started from a 20 nA copy of ib, and at ss_cold the 100 fC test pulse
2 us after enable gave no hit, because the reference was still climbing out of its zero
state. The start-up copy is now 0.6 uA, which is 6% of the feed and moves the feed by 0.3%
over the supply. The DAC's start-up copy is 70 nA for a 1.1 uA feed. With both, the wake
rows are met at the five corners (``signoff sim signoff/olotail.toml wake channel
power_down power margins --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``): one hit, 0.103 ns
of delay error at worst, 32.8 uA powered down at ff_hot.

Trim bench at four ends, and its time
-------------------------------------

The trim row now checks the kept code at -20 C and 85 C, each at 1.08 V and 1.32 V, with
vmid at half the supply, where the previous bench checked -20 C and 85 C at 1.2 V. Four ends
would have doubled the end scans, so the time went where it was spent:

- Each supply and temperature point keeps its own operating point. A run whose nodeset came
  from another temperature still took gmin stepping, about 900 iterations or 2.4 s, and one
  from its own point takes 5 iterations, so only the first run at each end pays for it.
- The slots are 320 ns in place of 500 ns. Every run checks that the hold-off has ended
  (node inh low) before each pulse, so a longer hold-off fails the run and cannot hide a
  pulse.
- The 27 C wire scan takes three charges around the injector's threshold in place of five.
- Each end starts from a guess made of the ends already found (the trim point, then the
  supply step and the drift of the cold ends taken as linear in temperature), with five
  charges 0.15 fC apart and one fill run. With the shaper's drift of up to 1.1 fC, the first
  guesses of the first two ends missed and cost a run each.

The figures per sample, from the file times of the runs with 3 samples on 3 cores, on a
machine shared with three other workers:

.. list-table::
   :header-rows: 1

   * - bench
     - ends
     - ngspice runs
     - pulses
     - time per sample (s)
   * - before (``signoff sim signoff/olotail.toml trim --corner tt --seed 3 --samples 3 -j 3``
       at revision fb15871)
     - 2
     - 13 to 14
     - 36 to 41
     - 123 to 134
   * - after (``signoff sim signoff/olotail.toml trim offset threshold --corner tt -j 3``,
       20 samples, revision 0cd2ae6)
     - 4
     - 19 to 21
     - 56 to 64
     - 151 to 237, mean 189

The reltol of 1e-4, every row and every sample are kept. An end whose threshold lies within
0.3 fC of its guess takes two runs and seven pulses. With the sign-off's 20 samples the trim
bench takes about 3800 core-seconds, against 2600 before. The threshold-over-supply bench
takes 7 runs, about 60 s, at tt alone.

Sign-off check of this revision
-------------------------------

``signoff sim signoff/olotail.toml trim offset threshold --corner tt -j 3`` on revision
0cd2ae6, seed base 0, 20 samples:

   * - figure
     - before (fb15871)
     - after (``make budget``)
   * - tt at -20, 27, 85 C
     - 2.17, 1.94, 1.67
     - 2.02, 2.00, 1.89
   * - tt at 1.08, 1.2, 1.32 V
     - 1.79, 1.94, 2.08
     - 1.84, 2.00, 2.14
   * - ss_cold, ss_hot, ff_cold, ff_hot
     - 2.11, 1.61, 2.32, 1.78
     - 1.79, 1.75, 2.28, 2.08
   * - stage 2 and stage 3 from -20 to 85 C
     - -7.2% and -8.6%
     - -0.5% and -1.8%
   * - driver from -20 to 85 C
     - -5.1%
     - -0.5%

The budget starts from the passives. The cmim sets Cf, so a gain of Q/Cf times resistor
ratios is 0.909 times its typical value at both ss corners and 1.111 times at both ff
corners. With 2% of margin the limit then needs tt between 1.91 and 2.03 mV/fC and leaves
about +-3% for everything else. The preamplifier's charge gain follows 1/Cf to 0.3% and
holds within 1.5% over supply and temperature. The pole-zero network and the passive
output pole hold within 1%, and move about 2.5% with the RC corner through the ballistic
deficit, so the ss corners gain and the ff corners lose.

Each shaper stage and the driver have a gain of load over degeneration plus 1/gm. Their
pairs ran on half constant-gm and half Vgs/R current, whose gm fell 24% from -20 to 85 C.
They now run on the constant-gm current, whose gm follows 1/R of the same rppd, so each
gain is a resistor ratio. The pairs sit in moderate inversion and at 0.2 um, where gm per
current still falls with temperature (pure constant-gm tails left -12% over temperature
in an exploratory ``signoff sim records/budget.toml budget`` run). Each share is therefore
1.25 times the constant-gm current less a quarter of the Vgs/R current, which rises faster
with temperature and, because Vgs/R is larger at ss, also takes out part of the RC
corners' ballistic deficit.

What is left is the supply, +16% from 1.08 to 1.32 V at tt. The bias core moved 10% with
the supply (see the next note), stage 1 moved 5% and the driver 4.5%. The driver's part did
not come from its mirrors: copies of 1 um in place of 0.7 um left the same 4.7% and cost 6%
of gain, so it was reverted. At the corners the supply term meets the process term, and
the sign-off figures (the clean-clone ``.ci/run`` of revision 738f48c, after the limiter's
new input and a driver degeneration of 0.81 kohm) are 1.972 (tt), 1.762 (ss_cold), 1.728
(ss_hot), 2.254 (ff_cold) and 2.050 mV/fC (ff_hot). The margin to the limit is 1.6% at
ss_hot and 2.0% at ff_cold, short of the 2% aim at ss_hot, which is listed in
signoff/pending.

The load drops now follow the constant-gm current, 0.21 V at ss_cold to 0.47 V at ff_hot
for stage 3. The PMOS bleed beside each load, which would hold the drop flat while gm
follows 1/R, is not built.

Bias core moved with the supply
-------------------------------

The constant-gm core's current rose 10% from 1.08 to 1.32 V, because the drain of the
8x device (XMn2) followed the supply and its drain-induced barrier lowering moved the
current-setting Vgs difference. Longer core devices (3 um) and an 8 um PMOS mirror each
left about 7% in exploratory runs. The 8x device now has a cascode whose gate sits on two
diodes fed from vdd through 130 kohm, and the core's ng-side PMOS has a cascode on the
output cascodes' gate. The core moves 4% over the supply. The cascode also lowered the
core's current from 20 to 18 uA at tt.

Stage 1 bias through a PMOS turnaround
--------------------------------------

Stage 1's split tails took their current through an NMOS copy and a PMOS copy inside the
shaper, each at a drain level that followed the supply, and they moved 21% from 1.08 to
1.32 V. The degenerated master now takes the bias block's 20 uA directly, and stages 2 and
3 share the other 20 uA (5% over the supply). The master sits 0.15 V higher on its
degeneration, which left the cascode of its bias output 35 mV into triode at ss_hot, so
that output has no cascode.

Gain at 100 fC at 1.08 V
------------------------

With the constant-gm tails the stage currents fall to about 0.66 of typical at ss_cold,
and the project row linearity_100 (100 fC within 1% of the gain at 10 fC) is missed at the
two 1.08 V corners. At ss_hot it was missed before the change too (1.16% on revision
fb15871, exploratory ``signoff sim ... linearity --corner ss_hot``). A run of the budget
testbench at 100 fC spreads the 1.3% loss at ss_cold over every block: preamplifier
0.25%, stage 1 0.2%, stage 2 0.3%, stage 3 0.6% and driver 0.3%. In weak inversion a
pair's linear output range at a fixed gain and degeneration ratio is proportional to
nkT/q, whatever its current, so only more degeneration, which costs headroom at 1.08 V, or
a flatter current, which costs the gain's tracking, widens it. Four arrangements were run
(``signoff sim signoff/olotail.toml gain linearity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``):

.. list-table::
   :header-rows: 1

   * - row
     - figure
   * - trim (at most 0.5 fC)
     - missed: 0.925 to 1.225 fC, worst at 85 C and 1.08 V (sample 6)
   * - trim_cold_low, -20 C and 1.08 V (3 sigma)
     - -0.36 to +0.17 fC, mean -0.10
   * - trim_cold_high, -20 C and 1.32 V (3 sigma)
     - -0.89 to -0.52 fC, mean -0.71
   * - trim_hot_low, 85 C and 1.08 V (3 sigma)
     - +0.79 to +1.36 fC, mean +1.08
   * - trim_hot_high, 85 C and 1.32 V (3 sigma)
     - +0.04 to +0.58 fC, mean +0.31
   * - residual at 27 C and 1.2 V
     - -0.125 to +0.075 fC
   * - trim_spread (sigma)
     - 0.43 fC, code 14 at 4.85 fC on average
   * - limiter_offset (at most 5 mV, 3 sigma)
     - -3.1 to +2.9 mV
   * - threshold_supply
     - 0.60 fC (4.98, 4.68 and 4.38 fC at 1.08, 1.2 and 1.32 V)

The spread between samples at each end is 0.06 to 0.10 fC (sigma), where the previous
revision had 0.17 fC at 85 C, so the drift that varies by sample has about halved with the
larger pairs and the references. The means follow the shaper's pulse per fC, which rises
12% over the supply and falls 19% over temperature. The trim row stays missed until the
shaper's gain is set by ratios. The DAC's temperature share must then be set again from the
pulse per fC at the comparator against temperature, on the tuning seeds.

   * - tails
     - gain, lowest and highest (mV/fC)
     - linearity_100 at ss_cold and ss_hot (%)
   * - every share 1.25 constant-gm less 0.25 Vgs/R (the design)
     - 1.733, 2.263
     - 1.53, 1.18
   * - the same, driver on half constant-gm and half Vgs/R
     - 1.723, 2.285
     - 1.33, 1.18
   * - the same, stage 3 on constant-gm alone
     - 1.712, 2.307
     - 1.20, 1.27
   * - stage 3 on constant-gm alone, driver as the design
     - 1.721, 2.285
     - 1.48, 1.22

The design keeps the gain inside its limit with the most margin, and the row is listed in
signoff/pending with these attempts.

ENC at ss_hot
-------------

With the gain repaired the ENC at ss_hot was 3074 e against 3000 e, because the input
device's gm follows 1/R at the wcs resistors and its thermal noise follows the temperature.
The preamplifier's bias output has a quarter more current (XMo14), about 1.35 mA a side
in place of the 1.08 mA that the cascoded core left it. The ENC is 2973 e at ss_hot and 2801 e at ff_hot, short of the 2800 e aim,
and the active power is 10.32 mW at tt. An eighth more gave 3017 e. The preamplifier's
worst margin at rest fell from 63 to 27 mV at ss_cold.

Overloads of either sign
------------------------

The range sense looked only for the input drain da rising, which a negative overload
causes. A positive charge takes da towards ground instead: in an exploratory probe run at
tt, 2 pC positive took da to 0.03 V, the booster's output vcna to the rail and the
preamplifier output to 0.03 V, and the flag stayed low. At ff_hot the same charge left the
input device in triode with its drain at 0.03 V and the output on the ground rail for
400 ns, which is what fired the second hit. A plain low-side inverter on da cannot tell
this, because da rests anywhere from 0.18 V (ff_hot) to 0.33 V (ss_cold) and starts near
ground at every wake. vcna does go to a rail for either sign, but it rests at 0.59 to
0.83 V, so its upper window would be only 0.25 V wide at 1.08 V, and sensing it needs a
port on the drawn block.

The positive sense is a replica instead: a 5 um slice of the booster with its gate on da,
against a PMOS current from the preamplifier's own bias, about a fifth of what the slice
carries at rest. The loop holds the booster's current equal to its load's as long as vcna
has room, so the slice's drain stays near ground (20 mV at tt) until vcna reaches the rail,
and da then falls through the replica's threshold in a few mV. It flags the regulated
cascode giving up, at whatever level da rests, and the drawn block keeps its ports. A DC
sweep of current into the input at tt moved the output linearly by 0.29 V, and the
replica tripped 0.31 V below the rest level. A first slice of 2 um rested at 0.43 V, close
to its inverter, because the narrow device carried only half its share of the booster's
current.

The reset now ends when the flag falls, after at most about 250 ns (400 kohm on 0.87 pF),
and a PMOS lifts the delay node straight back while the flag is low, so a second overload
finds the pulse armed. At DC the reset stays low whatever the flag is, as before. Each
sign closes its own switch. A negative overload takes the input below ground (-0.40 V at
20 pC at ss_cold), and the NMOS switch pulled the output down with it. Two follower clamps
from vdd were tried first. On the preamplifier output the clamp still let it fall to
-0.27 V at tt in the channel testbench, because the 100 ohm switch against the input's
19 pF needs milliamps. On the input it left -0.09 V at ss_cold in the first nanoseconds.
The negative switch is now a PMOS, which stops conducting about a threshold above ground,
so the output stays above its resting level while the input recovers. A positive overload
leaves the input above its level and the output near ground, where a PMOS switch is weak
(the input rests at 0.37 V at ff_hot), so it closes an NMOS switch of about 1 kohm, which
cannot pull the output below the input. For 2 pC at ff_hot the input returns to within
1 mV of its level in 4 ns.

Three faults were met on the way, in exploratory ``signoff sim`` runs of a probe deck:

- At ss_cold the end of a 20 pC reset leaves vcna on the ground rail for a few ns while the
  input overshoots by 30 mV, so da dips to 0.04 V with the output high, and the replica's
  output reached 0.54 V, at its inverter's threshold. The positive sense is now blanked
  while da is high and for about 15 ns after.
- The blanking was first driven from the reset itself, so every positive reset ended
  within 2 ns. At ff_hot the flag then pulsed every 20 ns for 400 ns after 2 pC positive,
  and the channel testbench counted two hits. The blanking now follows da alone.
- An overload hit can last only 3 ns. At tt, 2 pC positive fired a hit of 3 ns whose
  1 um lift did not raise the hold-off's capacitor, and the comparator fired again 3 ns
  later. The lift is now 4 um.

The hold-off's 2.5 uA constant-gm sink is replaced by 300 kohm of rppd on the same 0.8 pF
cmim, so its length is an rppd-cmim time constant like the limiter's 100 ns coupling that
it must outlast, and it no longer follows the bias current.

The overload testbench bisects the charge in 1 ns on a log scale, six short runs for each
sign between 0.25 and 1.5 pC positive and 0.7 and 4.2 pC negative, so each figure is the
upper end of a bracket 2.8% wide. It prints a figure only when the search saw the flag both
raised and quiet, so a trip that moves outside its bounds leaves its row without a figure.
The preamplifier output's swing at the largest positive charge that left the flag quiet is
the room left for the strip mode, whose 60 fC at Cf = 0.2 pF needs about 300 mV. In
``signoff sim signoff/olotail.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
and ``signoff sim signoff/olotail.toml channel wake stability`` at the same corners, both on
revision 8b5b1c0:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - smallest positive charge that trips (fC)
     - 548
     - 503
     - 648
     - 476
     - 685
   * - smallest negative charge that trips (fC)
     - 1865
     - 1371
     - 1763
     - 1972
     - 2399
   * - output swing below the trip, positive (mV)
     - 327
     - 326
     - 350
     - 310
     - 327
   * - resets during the wake testbench
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrong-sign pulse after two 20 pC, outp - outn (mV)
     - -376
     - -539
     - -546
     - -377
     - -263
   * - dead time after 300 fC (ns)
     - 381
     - 398
     - 430
     - 324
     - 352

The room for the strip mode is therefore 310 mV at ff_cold, 3% above its 300 mV, and
326 mV or more elsewhere. The figure marks where the regulated cascode gives up, not where
the output stops being linear, and the strip mode's own preamplifier will set both.

With the NMOS switch the wrong-sign pulse was -0.93 V at 20 pC (design review, section
"Review of the repaired channel"). The dead time after 300 fC was 309 to 497 ns over three
corners with the constant-gm sink in the sign-off run of 6aa22ad, and is 324 to 430 ns over
the five. The channel testbench's transient grew from 10 to 14 us and took 224 to 254 s a corner on
the shared machine, and the overload testbench took 107 to 141 s a corner (runs on revision
056a231).

Preamplifier swing check at the fast corners
--------------------------------------------

The first clean-clone run of the merged revision (afd929f) stopped the model testbench at
ff_cold and ff_hot: the preamplifier's dc output folded back at -0.300 V and -0.318 V, inside
the +-0.35 V that the testbench asked of both sides. The positive overload sense, a booster
replica on the input drain, now ends the falling side near 0.3 V at the fast corners. The
model drives that side only with the pulse train's -300 fC pulse, 0.29 V at 0.96 mV/fC, so
the testbench asks 0.35 V of the rising side and 0.29 V of the falling side. The same run
found that the planted stage 2 load fault no longer applied to the shaper, whose stage 2
tail now takes its gate from ib3; the patch was written again against the present file.

Limiter reference loop without a dominant pole
----------------------------------------------

The limiter's reference is a loop closed by the follower XF0: d0 drives g0, g0 sets the
current of XM0 against the mirror's copy in XPF, and the difference lands on d0. The loop
gain is 11 to 17, and d0 carried nothing but XF0's gate, while g0 (the gates of XM0, XT1 and
XT2) and pr (three 64 um2 PMOS gates) each put a pole near 10 MHz. The loop crossed near
7 MHz with 3.9 to 28.7 deg of phase margin and 0.6 to 5.7 dB of gain margin
(``signoff sim signoff/olotail.toml refloop`` at the five corners and at tt and ss with
1.32 V at -20 C and 85 C, on the circuits of revision 154d496). After enable g0 still rang
2 us later, and the limiter's tails followed it. The wake rows did not see it, because their
100 fC test pulse is twenty times the threshold. At the discriminator's pair, 3 fC 2 us
after enable set code 14's threshold 2.34 fC off at tt, 0.51 and 0.59 fC off at ff_cold and
ff_hot, and 1.3 to 23.9 fC off at tt and ss with 1.32 V (``signoff sim
signoff/olotail.toml wake_threshold``, same circuits).

A 2 pF cmim from d0 to vss is now the loop's dominant pole. It lowers the crossover to 1.7 to
3.0 MHz, where g0 and pr add little phase. Lifting 2 pF from ground with the 0.6 uA start-up
copy alone would take about 2 us, the whole wake time, so a kick was added. While g0 is low, XS draws on
the mirror's diode and XPF charges d0 with its copy. XSN takes the kick's 0.6 uA once g0
passes 0.1 to 0.3 V, below its settled 0.37 to 0.45 V, so the kick is off before the loop
settles and adds nothing to the reference's balance. The 0.6 uA copy into d0 is kept, so the
settled operating point, the limiter's gain and its tracking over supply and temperature
are those of the previous revision (g0 0.40378 V at tt before and after).

With the capacitor and the kick, the powered-down operating point failed again at ss_cold
(gmin and source stepping failed, and the transient operating point stopped with a time step
too small), although each of the two alone solved. While powered down, pr sat between XF0
and XS, both off, and the diode XP0 with no current, so its level was set by leakage. XPR
now pulls pr to vdd while en is low, so every node of the reference has a defined level
while powered down, and the powered-down current at ff_hot fell from 32.8 to 31.9 uA.

XPR's gate first came from an inverter on z. z is pulled up by a 0.15 um by 10 um PMOS, and
with that weak node driving a CMOS inverter, the powered-down operating point of one ff_hot
sample in the wake-mismatch record (``make wake-mismatch``, with its gmin of 1e-13) failed
gmin and source stepping and was found by ngspice's transient operating point. That left
244 mV on the wire's 470 pF, which the 1 Mohm then drains over 490 us, and the baseline
2 us after enable read 4.35 mV against the 3 mV row. The same sample with the new devices
replaced by unconnected ones solved directly and read 0.81 mV, as did the same sample with
XPR on en. The limiter now takes en as a port, XPR's gate is en, and the inverter is gone.

The loop's phase margin is now 66 to 76 deg at the five corners and at every crossing of
1.08 and 1.32 V with -20 and 85 C on typical, slow and fast transistors, and its gain margin
14 to 19 dB (``signoff sim signoff/olotail.toml refloop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.08,1.32 --at temp=-20,85``). The DAC's
reference, opened in the same way, has 73 to 78 deg. At ss_cold, where the reference starts
slowest, g0 is within 2 uV of its settled level 2 us after enable (same wake_threshold
testbench, exploratory run). In the clean-clone ``.ci/run`` of revision 208cdd9 the
threshold 2 us after enable is within 0.005 fC of a channel started enabled at the five
corners and within 0.002 fC at tt and ss with 1.32 V at -20 C and 85 C, and the phase
margins are those above. The limiter's new devices move the mismatch draws of the blocks that
follow it in the netlist, so the trim row's 20 samples in that run are other draws than in
earlier runs. Its worst sample is 0.625 fC (0.575 fC in the run of e87b4de), and the mean
signed error at each of the four ends is within 0.04 fC of that run's.
