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
