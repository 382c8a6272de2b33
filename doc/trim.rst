Threshold trim
==============

The discriminator threshold is set by the 5-bit DAC code on thr4 to thr0, where a higher
code gives a higher threshold in steps of about 0.2 fC. Mismatch moves the threshold of a
given code by several steps, so every channel is trimmed with its own test injector.
The trim routine in ``trim/olotail_trim.py`` is written for the chip's slow control and
knows nothing of the simulator. It asks for detector charges, fires test pulses through an
object that you supply, and reads back S-curve records that it writes itself.

Trim procedure
--------------

The routine trims at a detector charge of 5 fC in four steps:

1. A binary search sets the bits from thr4 down. A bit stays set when the code fires at
   5 fC, because a code that fires has its threshold below 5 fC. The search ends on the
   highest code that fires, and the next code up does not.
2. The found code and the next one up are each scanned in charge, and the 50% point of
   each S-curve is taken.
3. The two 50% points must straddle 5 fC. When both lie above it, the pair moves one code
   down, and when both lie below it, one code up, for at most three codes. Noise at the
   search's single charge can end the search one code off, and the move corrects it.
4. Of the two bracketing codes, the one whose 50% point is nearer 5 fC is kept. When both
   are equally near (within 1e-6 fC), the lower code is kept, whatever order the two
   records come in.

The binary search alone can leave an error of up to one step. Keeping the nearer of the
two bracketing codes halves that and also catches a step that is uneven, for example at
the 15 to 16 carry, where a code can sit below the one before it.

The routine refuses to report a channel as trimmed when no pair brackets the target. It
raises ``TrimRefused``, which carries the 50% points measured so far, in these cases:

.. list-table::
   :header-rows: 1

   * - case
     - reason given
   * - code 0 has its 50% point above 5 fC
     - the threshold range ends above the target
   * - code 31 has its 50% point below 5 fC
     - the threshold range ends below the target
   * - no bracketing pair within three codes of the searched one
     - no adjacent codes bracket the target

A code whose S-curve has no 50% point between 0.1 and 20 fC stops the trim with
``ScanError``, of which ``TrimRefused`` is a kind.

The bracketing codes are scanned in a window of five charges 0.05 fC apart that ends at
5 fC, below it for the lower code and above it for the upper one. When the window holds no
50% crossing, it is moved up or down until it does, within 0.1 to 20 fC. ``scan`` can also
start with a coarser window and then split the interval around the crossing into quarters
until it is one fine step wide. Each scan writes its record (for example
``code15_27C.scurve``) and then reads the record back to find the 50% point, so the same
file can be checked later.

The 50% point is interpolated linearly between the last point below half the pulses and
the point after it. A noiseless S-curve with one pulse a point gives its 50% point halfway
between the last quiet charge and the first one that fires, which is 0.025 fC from the true
threshold at most. A noisy S-curve with many pulses a point is interpolated on the
fractions of hits.

Detector charge and the test pulse
----------------------------------

The routine works in charge on the wire. A charge Q on the wire reaches the preamplifier
through the 470 pF blocking capacitor, against the 20 pF of the wire, while the injector
puts its charge on the input pin directly. For the same charge at the preamplifier, the
injector must therefore deliver Q x 470 / (470 + 20), 0.959 Q. The share does not depend
on the preamplifier's input capacitance. ``tp_step`` gives the fall of tp for a detector
charge:

.. code-block:: python

   step = olotail_trim.tp_step(charge, injector_ff)   # V, for charge in fC

where ``injector_ff`` is the injector's charge per volt of fall on tp, in fF. Its design
value is 50.7 fF (two 102 fF cmim plates in series), but the PDK's cap_cmim spreads by
3.3% (one sigma) and by 10% at its corners, so you must use a measured value. A chamber
with another wire capacitance or blocking capacitor is given with ``wire_pf`` and
``blocking_pf``.

Pulses a point
--------------

``pulses`` is a required argument of ``trim``, ``scan`` and ``search_code``. On silicon,
give at least ``MIN_PULSES`` (776) pulses a point, for example 1000. The routine refuses a
smaller count with ``ValueError`` unless the object that fires the pulses declares
``noiseless = True``, as the simulation bench does, because its transients carry no noise.

The count follows from the channel's ENC, about 2600 e rms (0.42 fC) at 27 C, and from the
margin that the trim error leaves under its 0.5 fC limit. Near its 50% point an S-curve of
noise sigma rises with a slope of 1/(sigma x 2.51) per fC, and the fraction of N pulses has
an error of 0.5/sqrt(N) there, so each 50% point is known to 1.25 sigma/sqrt(N). Noise does
not move the kept code's threshold. It can only make the routine keep the farther of the
two bracketing codes, and only when the two distances to 5 fC differ by less than the sum
of the two errors, so the extra error is at most that sum, 1.77 sigma/sqrt(N) rms. Three
times the sum must fit the margin, so N = (5.3 sigma / margin)^2, which
``olotail_trim.pulses_for(margin_fc)`` returns.

The last sign-off run that met the trim row (revision 6aa22ad, 27 C, -20 C and 85 C at
1.2 V) left 0.08 fC of the 0.5 fC budget at its worst sample, and held-out seeds left
0.025 to 0.05 fC. The routine takes 0.08 fC (``MARGIN_FC``), for 776 pulses. At 0.05 fC
the count would be 1985, and with the 0.2 fC of earlier revisions it was 125. The four
supply and temperature ends now checked leave no margin until the shaper's gain stops
following them, and the count must be recomputed from the margin of the first run that
meets the row at the four ends. With a single pulse a point the S-curve of a noisy channel
is one draw of a random step, and the trim can land a whole noise sigma away from the
target.

Connecting a test system
------------------------

You pass the routine an object with one method:

.. code-block:: python

   def fire(self, code, charges, pulses, temperature):
       """Send pulses test pulses of each detector charge (fC) at this code; return the hits of each charge."""

The list returned must hold one count for each charge, between 0 and ``pulses``. Any
other result stops the trim with ``ScanError``. The object converts each charge to a fall
of tp with ``tp_step``. The temperature argument names the temperature of the
measurement. It is written into the records, and the simulation bench uses it to set the
simulator's temperature.

.. code-block:: python

   import olotail_trim
   try:
       result = olotail_trim.trim(pulser, folder, temperature=27, pulses=200)
   except olotail_trim.TrimRefused as refusal:
       print("not trimmed:", refusal, refusal.thresholds)
   else:
       print(result.kept, result.bracket, result.thresholds)

``trim`` returns the code found by the search, the code kept, the bracketing pair and the
50% point of every code scanned. ``scan`` can be called alone to measure any code at any
temperature.

S-curve records
---------------

A record is a text file with one header line and one row for each charge:

.. code-block:: text

   # olotail channel, tt sample 1, 1.2 V
   scurve code=17 temperature=27 points=4
   4.5000 1 0
   4.9000 1 0
   4.9500 1 1
   5.0000 1 1

.. list-table::
   :header-rows: 1

   * - line
     - content
   * - comment
     - any line that begins with ``#``, skipped
   * - header
     - ``scurve`` followed by ``code=``, ``temperature=`` (C) and ``points=``, in any order
   * - row
     - detector charge in fC, pulses sent and hits, separated by spaces

The file must end with a newline. Reading stops with ``TruncatedRecord`` or
``GarbledRecord``, both of which give the file and the line, in these cases:

.. list-table::
   :header-rows: 1

   * - error
     - cause
   * - ``TruncatedRecord``
     - an empty file, fewer rows than declared, or a last line cut short (no final newline)
   * - ``GarbledRecord``
     - a header that is not as above, a code outside 0 to 31, fewer than 2 points, more
       rows than declared, an empty line, a row without exactly three fields, a field that
       is not a number, pulses below 1, negative hits, more hits than pulses, charges that
       do not increase, or no 50% crossing inside the scan

Trim bench
----------

``benches/trim.py`` is the command bench of the ``trim``, ``trim_cold_low``,
``trim_cold_high``, ``trim_hot_low``, ``trim_hot_high`` and ``trim_spread`` rows. It runs the
routine on the whole channel, with the extracted preamplifier, once for each mismatch sample
at tt. Each call is one ngspice run at one code, one temperature and one supply. The channel
is wired as follows:

.. list-table::
   :header-rows: 1

   * - pin
     - drive or load
   * - in
     - detector: 20 pF wire to ground, 1 Mohm bias, 470 pF blocking capacitor
   * - wire
     - 1 ns current pulses with 0.1 ns edges, in the wire runs
   * - tp
     - rests at 0.6 V through 1 kohm; in the injector runs it falls in 1 ns, stays low
       for 40 ns and returns over 150 ns
   * - inj_en
     - vdd through 1 kohm in the injector runs, ground through 1 kohm in the wire runs
   * - en
     - vdd through 1 kohm
   * - thr4 to thr0
     - vdd or ground through 1 kohm
   * - vdd, vmid
     - the corner's supply and vmid at the trim point; 1.08 or 1.32 V and half of it at the ends
   * - outp, outn
     - 3 pF each
   * - hit
     - 50 fF

A sample runs in five parts:

1. The injector is measured at 27 C. tp falls by 0.1 V as a 20 ns ramp, and the current
   through the injector's input plate is integrated. The ramp keeps the current nearly
   flat, so the integral does not depend on the simulator's time steps (0.1% against
   0.01 ns steps). The value must lie between 35 and 70 fF.
2. The routine trims at 27 C and 1.2 V through the injector, with ``tp_step`` and the
   measured value.
3. The design code 14 is scanned at 27 C through the injector, unless it was one of the
   codes already scanned, for the spread before trim.
4. The kept code is scanned with charge on the wire at 27 C and 1.2 V, with three charges
   0.05 fC apart around its threshold through the injector.
5. The kept code is scanned on the wire at -20 C and 1.08 V, -20 C and 1.32 V, 85 C and
   1.08 V, and 85 C and 1.32 V. Each scan starts from the last threshold found at the same
   supply, or from the 27 C one, with five charges 0.15 fC apart, and a second run fills
   the bracket at 0.05 fC.

The pulses of a train are 320 ns apart. A pulse counts as a hit when hit rises through
vdd/2 inside its slot. The bench fails when hit is already high as a pulse starts, when the
discriminator's hold-off (node inh) still runs as a pulse starts, or when one pulse gives
two hits.

Every run is checked. ngspice must report the temperature asked for, and the run's supply
and vmid levels must be those asked for within 1 uV. Every run at one point must give the
same level of ``lim_p`` within 10 uV, which would change if a run drew other mismatch.
Between -20 C and 85 C at one supply ``lim_p`` must move by at least 2 mV, and between
1.08 V and 1.32 V at one temperature by at least 50 mV. The first run at each point prints
its operating point, and every later run there starts from it with ``.nodeset``. An
operating point started from another temperature's nodeset takes gmin stepping (about
2.4 s), and one started from its own point about 5 iterations.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``error_fc``
     - the largest distance of the kept code's wire threshold from 5 fC at 27 C and 1.2 V
       and at the four ends
   * - ``error_cold_low_fc``, ``error_cold_high_fc``
     - the kept code's wire threshold minus 5 fC at -20 C, at 1.08 V and at 1.32 V, signed
   * - ``error_hot_low_fc``, ``error_hot_high_fc``
     - the same at 85 C
   * - ``residual_fc``
     - the same at 27 C and 1.2 V
   * - ``untrimmed_fc``
     - code 14's threshold at 27 C minus 5 fC, signed, through the injector
   * - ``injector_ff``
     - the injector's charge per volt of fall on tp

The records, decks, logs and waveforms of each run are left in its sample folder, and the
wire records in ``wire/1.2V``, ``wire/1.08V`` and ``wire/1.32V``. To run a few samples while
you work on the channel, use the tuning seeds, for example ``signoff sim
signoff/olotail.toml trim --corner tt --seed 3 --samples 3 -j 3 --out build/sim/trim3``.

Threshold over the supply
-------------------------

``benches/threshold.py`` is the command bench of the ``threshold_supply`` row. It scans code
14 on the wire at 27 C with the same channel wiring and checks as the trim bench, at 1.08,
1.2 and 1.32 V (vmid at half the supply), without mismatch, and prints each 50% point
(``low_fc``, ``nominal_fc``, ``high_fc``) and ``supply_move_fc``, the largest minus the
smallest of the three.

Unit tests
----------

``tests/test_trim.py`` feeds the routine records from ``tests/cases/scurves/`` and
simulated channels with known thresholds: ladders with and without noise, near ties in
both orders, a ladder that steps back at the carry, searches misled by one code, and
ladders beyond both ends of the code range. The noisy record ``erf_code14.scurve`` is
written by ``generate.py`` in the same folder, and a test checks that the committed file
matches its generator. Further tests check that every entry refuses a channel with noise
fewer than ``MIN_PULSES`` pulses a point, and that ``noiseless`` must be exactly ``True``.
``tests/test_trim_bench.py`` covers the pulse trains, the injector measurement, the hit
count, the hold-off check, the supply and temperature checks and the failure handling of
the bench without running ngspice, and runs the bench's main part on a channel of known
thresholds at each code, temperature and supply.
