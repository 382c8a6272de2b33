Threshold trim
==============

The discriminator threshold is set by the 5-bit DAC code on thr4 to thr0, where a higher
code gives a higher threshold in steps of about 0.2 fC. Mismatch moves the threshold of a
given code by several steps, so every channel is trimmed with its own test injector.
The trim routine in ``trim/olotail_trim.py`` is written for the chip's slow control and
knows nothing of the simulator. It fires test pulses through an object that you supply and
reads back S-curve records that it writes itself.

Trim procedure
--------------

The routine trims at a fixed injected charge of 5 fC in three steps:

1. A binary search sets the bits from thr4 down. A bit stays set when the code fires at
   5 fC, because a code that fires has its threshold below 5 fC. The search ends on the
   highest code that fires, and the next code up does not.
2. The found code and the next one up (when it is inside 0 to 31) are each scanned in
   injected charge, and the 50% point of each S-curve is taken.
3. The code whose 50% point is nearer 5 fC is kept. When both are equally near (within
   1e-6 fC), the lower code is kept, whatever order the two records come in.

The binary search alone can leave an error of up to one step. Scanning both bracketing
codes halves that and also catches a step that is uneven, for example at the 15 to 16
carry.

A scan starts with a coarse window of charges 0.4 fC apart. When the window holds no 50%
crossing, it is moved up or down until it does, within 0.1 to 20 fC. The interval around
the crossing is then split into quarters until it is one fine step wide (0.05 fC by
default), so the 50% point is resolved to 0.025 fC on a noiseless S-curve. Each scan
writes its record (for example ``code15_27C.scurve``) and then reads the record back to
find the 50% point, so the same file can be checked later.

The 50% point is interpolated linearly between the last point below half the pulses and
the point after it. A noiseless S-curve with one pulse a point gives its 50% point halfway
between the last quiet charge and the first one that fires. A noisy S-curve with many
pulses a point is interpolated on the fractions of hits.

Connecting a test system
------------------------

You pass the routine an object with one method:

.. code-block:: python

   def fire(self, code, charges, pulses, temperature):
       """Send pulses test pulses of each charge (fC) at this code; return the hits of each charge."""

The list returned must hold one count for each charge, between 0 and ``pulses``. Any
other result stops the trim with ``ScanError``. The temperature argument names the
temperature of the measurement. It is written into the records, and the simulation
bench uses it to set the simulator's temperature.

.. code-block:: python

   import olotail_trim
   result = olotail_trim.trim(pulser, folder, temperature=27, pulses=100)
   print(result.kept, result.thresholds)

``trim`` returns the code found by the search, the code kept, and the 50% point of each
bracketing code. ``scan`` can be called alone to measure any code at any temperature.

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
     - injected charge in fC, pulses sent and hits, separated by spaces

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

``benches/trim.py`` is the command bench of the ``trim`` and ``trim_spread`` rows. It
runs the routine on the whole channel, with the extracted preamplifier, once for each
mismatch sample at tt. Each call to ``fire`` is one ngspice run of a pulse train at one
code and one temperature. The channel is wired as follows:

.. list-table::
   :header-rows: 1

   * - pin
     - drive or load
   * - in
     - detector: 20 pF wire to ground, 1 Mohm bias, 470 pF blocking capacitor
   * - tp
     - rests at 0.6 V through 1 kohm, falls 20 mV per fC in 1 ns, stays low for 40 ns and
       returns over 150 ns
   * - inj_en, en
     - vdd through 1 kohm
   * - thr4 to thr0
     - vdd or ground through 1 kohm
   * - outp, outn
     - 3 pF each
   * - hit
     - 50 fF

The charge is converted to a step on tp with the injector's nominal 50 fF. At tt the two
cmim plates give 50.7 fF, so a 5 fC setting delivers 5.07 fC. The pulses of a
train are 500 ns apart, so the limiter's input coupling and the discriminator's hold-off
have recovered before the next pulse. A pulse counts as a hit when hit rises through
vdd/2 inside its slot. The bench fails when hit is already high as a pulse starts or
when one pulse gives two hits.

The bench trims at 27 C, scans the design code 14 at 27 C unless it was one of the
bracketing codes, and scans the kept code at -20 C and at 85 C. A temperature is set
with ``option temp`` before each transient. The bench checks that ngspice reports that
temperature and that the level of ``lim_p`` moves by at least 2 mV between -20 C and
85 C. It prints two figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``error_fc``
     - the larger of the kept code's distances from 5 fC at -20 C and at 85 C
   * - ``untrimmed_fc``
     - the 50% point of code 14 at 27 C minus 5 fC, signed

A sample takes 17 to 21 ngspice runs and about 2.3 minutes of one core. To run one sample
while you work on the channel, use ``signoff sim signoff/olotail.toml trim --corner tt
--samples 2 -j 2``. The records, decks, logs and hit waveforms of each run are left in its
sample folder.

Unit tests
----------

``tests/test_trim.py`` feeds the routine records from ``tests/cases/scurves/`` and
simulated channels with known thresholds. The noisy record ``erf_code14.scurve`` is
written by ``generate.py`` in the same folder, and a test checks that the committed file
matches its generator. ``tests/test_trim_bench.py`` covers the pulse train, the hit count
and the failure handling of the bench without running ngspice.
