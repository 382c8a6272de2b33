Design review
=============

The plan was reviewed before any design work by reading and hand calculation. The first
table keeps each finding with its fix and the run that covers it. The second table keeps
the cases found by a second reading of the plan, the third the findings of the review of
the first cut, the fourth those of the review of the signed-off channel, and the fifth the
review of the plan for its repairs and the cathode-strip mode. "signoff run" is ``signoff run signoff/olotail.toml`` on this revision,
over tt, ss_cold and ff_hot, with the extracted dual preamplifier and every other block as
schematics; its figures are in ``build/signoff/olotail/spec/table.md`` after the run.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With an uncascoded PMOS source the preamp open-loop gain is about 120, so 17% of the
       charge stays on the wire.
     - high
     - Cascoded PMOS source, and a regulated NMOS cascode because the kit's NMOS gives a
       plain cascode only about 110. The first zero sits at Rf (Cf + Cin/(A+1)), 102 ns.
     - Gain row at every corner. The stability bench prints the open-loop gain: 882 at
       tt, 710 at ss_cold and 877 at ff_hot, short of the plan's 1000, which costs 0.4% of
       charge. Open, see the notes.
   * - 2
     - The gain chain multiplies to 1.90 mV/fC at tt and 1.65 at ss_cold.
     - high
     - Nominal 1.97 mV/fC, the rest of the chain within 5% beside the cmim spread.
     - Gain row at every corner (signoff run).
   * - 3
     - A shaper input pair DC-coupled to the preamp output has no room for its tail.
     - high
     - The gates are AC-coupled through the first pole-zero network to a gate bias near
       0.65 V.
     - Operating-point print of the gain bench (``shaper_gate_v``) at every corner.
   * - 4
     - A threshold from a constant-gm reference drifts by up to 0.97 fC after a trim at
       27 C.
     - high
     - The DAC unit current weights Vgs/R on the coupling resistor's rppd against the
       constant-gm current.
     - Trim row, checked at -20 C and 85 C over 20 mismatch samples.
   * - 5
     - A plain binary search leaves up to one LSB, and 5 fC sits on the 15 to 16 carry.
     - high
     - Both bracketing codes are measured and the nearer kept. A pedestal puts 5 fC near
       code 14 with 0.2 fC steps.
     - Trim row; ``tests/test_trim.py`` with ties in both orders.
   * - 6
     - The comparator fires on wake, because the inputs wake with tens of fC of
       differential charge.
     - high
     - hit is held low until an RC timer releases it (0.85 to 1.43 us over the corners),
       the hold is released only once the bias is up, and the dummy is 19.2 pF.
     - wake_fires at every corner (signoff run), and over 20 mismatch samples at each
       corner in the wake-mismatch record (``doc/wake_mismatch.md``).
   * - 7
     - Waking in series takes 2.2 us at ss_cold.
     - high
     - Preamp inputs and outputs held at their level while powered down; bias settles in
       0.13 us; every other time constant is under 100 ns.
     - Wake rows at every corner (signoff run), and at the five crossings in the
       crossings record (``doc/crossings.md``).
   * - 8
     - One limiter pair cannot limit below 67 mV, which forces a shaper gain that clips.
     - medium
     - Shaper near 1 mV/fC, limiter of two stages with a gain of about 3 each, driver
       gain 2.
     - Walk row (stretch) at every corner, and the model's INL row (stretch) with its
       linearity record ``doc/model_linearity.md``.
   * - 9
     - ENC of 2500 e at tt becomes about 3110 e at ff_hot.
     - medium
     - Allocation of 2350 e at tt; ff_hot is the binding corner.
     - ENC row at every corner (signoff run): ff_hot is the worst corner.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DC offset from the shaper parks the limiter and leaves a channel that never
       fires. With four DC-coupled stages the shaper output offset is 3.3 mV sigma
       (20 mismatch samples).
     - high
     - The ion-tail doublet AC-couples the shaper output, the limiter input is coupled
       through 100 ns, and the limiter's first pair is 32 um2.
     - New row limiter_offset: the limiter offset referred to its input, from the whole
       channel with mismatch in every block, 3 sigma of 20 samples at most 5 mV.
   * - 2
     - The hit output may still be blocked 2 us after enable, and the wake rows still pass.
     - high
     - The release timer's slowest corner is 1.43 us.
     - New rows wake_hit (exactly one hit from the 2 us test pulse) and wake_hit_delay (its
       delay within 1 ns of the settled delay), at every corner.
   * - 3
     - No load capacitance is defined on outp and outn, and a few pF move the peak.
     - medium
     - 3 pF a side for pad, bond wire and receiver is part of the pin table, every bench
       loads the outputs with it, and the shaper's poles were made faster to keep the
       peaking time near 13 ns with it.
     - Peaking rows at every corner.
   * - 4
     - No row checks the amplitude at 300 fC, so compression passes as linear.
     - medium
     - Found: every shaper stage carries the uncancelled pulse, which is 4.4 times the
       output, so the shaper compresses above about 100 fC. Repaired under finding 10
       below.
     - New stretch row linearity (300 fC against three times 100 fC, on transistors).
       The model, which must take its transfer from transistor peaks up to 300 fC, is not
       built yet.

Findings of the review of the first cut
---------------------------------------

"signoff run" here is the sign-off run of this revision, in which every channel testbench
simulates the extracted dual preamplifier. Its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The output saturates near 0.31 to 0.36 V differential and 300 fC gives half the
       linear output, because the four shaper stages carry the uncancelled pulse.
     - high
     - The ion-tail doublet is the first shaper stage's degeneration, so every stage
       carries the cancelled pulse. The shaper has three stages and a passive RC pole, the
       driver's mirrors are 0.7 um long and wide enough to swing 0.3 V a side at 1.08 V,
       and the shaper and driver run on a nearly flat bias current. Wider first and third
       shaper pairs and driver pair then held 100 fC within 1% of the 10 fC gain at every
       corner. 300 fC still falls 5 to 8% short of linear, which is listed open with the
       attempts in the design notes.
     - Charge-sweep bench ``benches/linearity.sp`` (2 to 300 fC) at every corner, with the
       stretch row linearity and the new row linearity_100 (signoff run).
   * - 11
     - ENC 2922 e at ff_hot against 3000 e before the input devices are drawn.
     - high
     - The PMOS output source now carries 0.42 mA behind a bleed source, and the shaper's
       noise was reduced by raising its first stage's HF gain and dropping one stage. The
       five largest contributions at ff_hot are in the design notes.
     - ENC row at every corner with the extracted preamplifier (signoff run).
   * - 12
     - Peaking 15.1 ns at ss_cold and 10.6 ns at ff_hot before extraction.
     - medium
     - The shaper's poles were retuned with the extracted preamplifier in place.
     - Peaking rows at every corner with the extracted preamplifier (signoff run).
   * - 13
     - The trim bench drives the discriminator path with a fixed formula, not the
       transistor front end's pulse.
     - medium
     - The trim bench now runs the trim routine on the whole channel, with the extracted
       preamplifier, through the injector. It showed that the threshold in fC drifted by
       up to 0.8 fC from 27 C, because the DAC followed only the limiter. The DAC now takes
       a constant-gm share off its Vgs/R current and follows the whole chain (design notes).
     - Trim row over 20 mismatch samples at tt, checked at -20 C and 85 C (signoff run).
   * - 14
     - The loop gain flattens at 6 to 17 dB from 3 to 30 MHz and the preamplifier
       delivers a slow settling component beneath the tail cancellation.
     - medium
     - The cause was the PMOS cascode's gate line and a triode source device, not the
       booster. A bleed source and one degenerated, decoupled PMOS source replace the
       cascoded source (design notes).
     - Stability bench at every corner prints the loop gain at 10 MHz, the share of Q/Cf
       at the preamplifier's peak and the decay time constant against the replica Rf Cf
       (signoff run). The drawn block's own configuration,
       ``signoff/olotail_dualpre.toml``, prints the same on the extracted block.

Findings of the review of the signed-off channel
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A 3 pC charge fires twice, because the preamplifier rests on the rail longer than
       the fixed 200 ns hold-off.
     - high
     - A range sense on the preamplifier's input drain fires the hit and resets the
       preamplifier for about 40 ns through a switch across each feedback network, and a
       firing during the hold-off restarts it (design notes). Both serve either sign of
       charge.
     - Channel bench with 1, 3 and 10 pC at every corner, exactly one hit each, rows
       function_tt and function; dead time after 300 fC and 10 pC reported (signoff run).
   * - 16
     - The model's large-signal peaks are the whole-channel transistor sweep.
     - high
     - The model takes each stage's and the driver's transfer and the preamplifier's swing
       from their own block simulations, placed where they occur in its chain. The channel
       run at 100 and 300 fC is only compared.
     - Model row against an independent channel run; tests that the judged figures follow
       the block parameters and not the compared peak.
   * - 17
     - The model's noise is the channel's measured output spectrum.
     - high
     - Series and parallel input noise from the preamplifier's own .noise, the shaper's and
       driver's from theirs, combined through the detector capacitance, each share printed.
     - Model bench prints its ENC at 20 pF and 40 pF beside the noise bench's (design
       notes).
   * - 18
     - The circuit fault that must move a model figure is caught only by the gain row.
     - medium
     - New row model_gain on a gain made from the block fits alone, from a short bench of
       its own.
     - Named fault entry for ``tests/faults/stage2_load_wide.patch`` with fails
       spec:model_gain (signoff run).
   * - 19
     - The trim error is referred to the injector's nominal 50 fF, not to charge on the
       wire.
     - high
     - The trim bench measures the injector in the same run and converts with it and the
       collection ratio 470/490; the kept code is scanned with charge on the wire at 27,
       -20 and 85 C. The datasheet states the cmim tolerance.
     - Trim row on detector charge over 20 samples; tests with a fake pulser whose injector
       is 55 fF (signoff run, ``tests/test_trim_bench.py``).
   * - 20
     - The trim routine is untried on noisy S-curves.
     - medium
     - pulses is a required argument, and the routine checks that the kept codes bracket
       5 fC; ``doc/trim.rst`` gives the number of pulses that the ENC needs.
     - Noisy-ladder test with fixed seeds (``tests/test_trim.py``).
   * - 21
     - Out-of-range channels are reported trimmed.
     - medium
     - A search that ends at either code end without a bracket is refused.
     - Tests with ladders beyond both code ends.
   * - 22
     - Nothing tests the trim bench's own figures.
     - medium
     - The bench's main runs in a test on a fake channel of known thresholds per code and
       temperature; near ties and a non-monotonic ladder are tested.
     - ``tests/test_trim_bench.py``, ``tests/test_trim.py``.
   * - 23
     - The 27 C residual is left out of the trim error.
     - medium
     - error_fc is the worst of the three temperatures; the signed errors at both ends are
       reported rows.
     - Rows trim, trim_cold and trim_hot (signoff run).
   * - 24
     - The driver's input pair enters triode at 300 fC at ss_cold.
     - high
     - Wider driver masters, and the shaper's last stage on a flatter current; the driver
       keeps 36 mV at ss_cold. The shaper's last pair stays short of 50 mV at ff_hot, and
       300 fC stays 4 to 6% short of linear (design notes).
     - Margins bench at every corner, rows margin_signal (aim) and linearity (stretch),
       listed open in ``signoff/pending``.
   * - 25
     - The bias block's output devices run in triode at ss_cold; the discriminator's tail
       has no room.
     - medium
     - The cascode gate comes from a diode of a sixth of the outputs' W/L; the
       discriminator's input level drops 75 kohm and its tails are 1 um long.
     - Rows margin_bias and margin_disc_bias (aim 50 mV) at every corner (signoff run).
   * - 26
     - The output common mode rests below vmid and the output offset has no servo.
     - medium
     - Not repaired here; it belongs to the baseline loops, built next.
     - Output offset reported (row output_offset); listed in ``signoff/pending``.
   * - 27
     - The preamplifier's input device and cascode keep 17 to 21 mV at ff_hot.
     - medium
     - 480 kohm from each input to vss lifts each output 21% above its input through Rf;
       a wider cascode and a narrower booster; half the degeneration on the output source
       and booster loads.
     - Row margin_preamp at every corner (signoff run).
   * - 28
     - Nothing checks the interdigitation of the input array.
     - medium
     - The finger-order bench reads the GDS: each finger's gate net, the centroid distance
       and the current direction.
     - Rows of ``signoff/olotail_dualpre.toml``; fault ``tests/faults/fingers_split.patch``.
   * - 29
     - The layout script draws wrong at other finger counts.
     - low
     - Positions follow the device sizes; the ABBA pattern is built from the pair count with
       asserts; counts of 2 mod 4 and at least 6 a side are accepted.
     - ``tests/test_layout.py`` draws 30 fingers a side and checks its order.
   * - 30
     - Cf's bottom plate hangs on the input node.
     - low
     - Bottom plate on the output.
     - LVS and the stability row of the drawn block.
   * - 31
     - The input gate resistance is left out of the ENC.
     - high
     - The gate buses are fed from their middle and strapped and every finger is contacted
       at both ends; the remaining 1.61 ohm a side, computed by the layout script, is an
       rsil in series with each gate in the channel and the stability benches.
     - ENC row at every corner (signoff run).
   * - 32
     - The pile-up record's spread comes from few pulses and no pulse reaches the
       compression.
     - low
     - Baseline shift, percentiles and the double-pulse share with its counting error, on a
       spectrum that reaches the compression.
     - ``doc/pileup.md`` from ``make model-records``.
   * - 33
     - The model's fit tests build their truth with the fit's own chain functions.
     - medium
     - Independent closed forms as truth.
     - ``tests/test_model_bench.py``.
   * - 34
     - The wake bench's settled reference lies inside the detector's 470 us recovery.
     - low
     - The settled baseline is the enabled operating point; the value 5 us after enable
       is printed beside it.
     - Row wake_baseline at every corner (signoff run).

Review of the plan for the repairs and the cathode-strip mode
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A strip's positive charge makes the preamplifier output fall, and its cascode keeps
       little margin at ff_hot.
     - The overload repair senses either sign; the output level shift gives the cascode
       98 mV at ff_hot before the strip mode takes 60 mV of it.
     - Row margin_preamp; the strip mode is not built yet (``signoff/pending``).
   * - P2
     - A binding 3% row at 60 fC in strip mode would fail by construction.
     - The 60 fC row will be stretch, like the 300 fC row.
     - Not built yet.
   * - P3
     - A separate 5x stage does not fit the 11 mW.
     - The strip mode must reuse an existing stage; active power is 10.5 mW at tt with the
       repairs.
     - Power row; strip mode not built yet.
   * - P4
     - The offset servo and common-mode loop have no stability rows, and wake runs
       without mismatch.
     - Phase-margin rows and a short mismatch run of the wake rows come with the loops.
     - Not built yet (``signoff/pending``).
   * - P5
     - CI time with both sets of work.
     - Scans, sweeps and settling waits shortened; the wake reference from the operating
       point; model_gain on a short bench.
     - CI time of the clean-clone run (README).

Findings of the review of the repaired channel
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The gain follows temperature and supply, and three corners pairing slow with cold and fast with hot hide it (1.65 mV/fC at tt and 85 C, 1.59 at ss_hot, 2.30 at ff_cold).
     - high
     - Five locked corners. Signal-path tails on the constant-gm current with a Vgs/R correction, so each stage's gain is a resistor ratio; cascoded bias core; stage 1 fed from the bias block. The budget testbench and its record give each block's gain over supply, temperature and the corners. The supply term (+16% at tt) is left, and the 2% margin aim is missed (1.9% at ss_hot, 1.6% at ff_cold).
     - Rows gain, peaking_min and peaking_max at five corners (signoff run); ``make budget`` (doc/budget.md); ``make mixed-passives`` before and after.
   * - 36
     - ENC 3091 e at ss_hot, peaking 15.1 ns there.
     - high
     - A quarter more preamplifier current; 2973 e at ss_hot. The 2800 e aim is missed at ss_hot and ff_hot and listed.
     - Row enc at five corners (signoff run).
   * - 37
     - The trimmed threshold follows the supply: the limiter's gain moves 7.8 to 9.3 and the DAC only 3.4%.
     - high
     - The limiter and the DAC run on their own references, flat over the supply to 0.5%; the trim bench checks the kept code at -20 and 85 C, each at 1.08 and 1.32 V. The shaper's pulse still rises about 11% from 1.08 to 1.32 V.
     - Row trim and the four signed-error rows; the threshold-over-supply row.
   * - 38
     - The DAC's constant-gm share was tuned on the sign-off's samples.
     - medium
     - Design values tuned on seed base 3 only, named in the design notes; the DAC's temperature share set again from the pulse of the shaper of ratios; the comparator's input pair of twice the area.
     - Row trim (seed base 0 judges); design notes.
   * - 39
     - A positive overload fires twice.
     - medium
     - A booster replica on the input drain flags a positive overload and resets through its own switch.
     - Channel testbench (+2 and +10 pC, one hit each, every corner); rows overload_positive and overload_negative.
   * - 40
     - Two 20 pC charges 150 ns apart leave the hit high for 2.2 us at ss_cold.
     - medium
     - The reset ends on its flag, with a limit of about 250 ns, and re-arms while the flag is low.
     - Channel testbench: two 20 pC charges 150 ns apart, one hit, low within 600 ns, every corner.
   * - 41
     - The reset pulls the preamplifier output below ground and leaves a -0.93 V wrong-sign pulse.
     - low
     - A PMOS switch for negative and an NMOS switch for positive overloads, so the output stays above ground; the pulse left is stated in the datasheet.
     - Rows overload_preamp_low and overload_wrong_sign.
   * - 42
     - The hold-off runs 153 to 330 ns over the corners.
     - low
     - The hold-off's sink is an rppd on its cmim, so it tracks the limiter's coupling; its range is stated.
     - Rows dead_time_300 and dead_time_10p.
   * - 43
     - The shaper's last pair leaves saturation from about 240 fC at ff_hot, and its comment says it does not.
     - medium
     - The comment is corrected. The constant-gm tails raise the last load's drop to 0.47 V at ff_hot, so the margin is worse (-77 mV); the PMOS bleed that would hold the drop flat is not built.
     - Row margin_signal (aim, listed); row linearity.
   * - 44
     - The model's shaper and driver sections were fitted from the front end's whole AC run.
     - medium
     - Shaper, driver and comparator sections fitted from the block-alone decks; the front end's run is only compared.
     - Rows model and model_gain.
   * - 45
     - Nothing judged guards the model's INL.
     - medium
     - Project row model_300 (the model's 300 fC peak within 3% of the transistors) and a test that squeezes a stage map.
     - Row model_300; tests/test_model_bench.py.
   * - 46
     - The noise-parameter test passes a doubled series noise.
     - medium
     - Relative tolerances.
     - tests/test_model.py.
   * - 47
     - The linearity record names an old method; the pile-up share counts the baseline shift.
     - low
     - The records name their run and method; peaks taken from the shifted baseline; a spectrum that reaches the compression.
     - doc/model_linearity.md and doc/pileup.md (``make model-records``).
   * - 48
     - current_direction cannot fail for a drawing that passes LVS; gate_centroids misses a swapped middle pair; the picture does not show A and B.
     - low
     - The rows' words say what each covers; a test shows the swapped pair caught by finger_order; the picture colours the two gates.
     - signoff/olotail_dualpre.toml; tests/test_finger_order.py; doc/olotail_dualpre_layout.png.
   * - 49
     - The trim documents are stale and the injector's calibration source is unnamed.
     - low
     - The datasheet names the wafer's measured MIM capacitance as the calibration and its cost; the pulse-count advice recomputed; a record of the trim at both cmim corners.
     - doc/trim.rst; doc/datasheet.md; the cmim-corner trim record.
   * - 50
     - The routine trims from one pulse a point on a noisy channel.
     - low
     - The routine asks for a minimum pulse count unless the pulser declares itself noiseless.
     - tests/test_trim.py.
   * - 51
     - The limiter's reference loop has 4 to 29 deg of margin, so the threshold is up to 24 fC off 2 us after enable.
     - high
     - A 2 pF dominant pole on d0 and a start-up kick.
     - The reference-loop and wake-threshold rows.

Review of the plan for the five corners
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - P6
     - With the cmim at 0.909 and 1.111 times typical, a 1.85 to 2.15 aim cannot be met; RC spreads 1.49x against a 1.48x peaking aim.
     - The budget starts from the cmim factors and puts tt near 1.98 mV/fC; gain rows carry a 2% margin aim; peaking has no narrower aim than its limits.
     - doc/budget.md; signoff/pending (gain_margin).
   * - P7
     - Plain constant-gm tails raise the load drop with temperature.
     - The budget prints each stage's drop and margin at five corners. The bleed beside each load is not built, and the last stage's margin at ff_hot is listed.
     - doc/budget.md; row margin_signal.
   * - P8
     - The DAC's temperature share must be set again after the gain repair.
     - Set again on the shaper of ratios, on tuning seeds; more area in the comparator's pair.
     - Row trim.
   * - P9
     - A low-side sense on the input drain trips at rest and at every wake.
     - A booster replica on the input drain; the smallest tripping charge of each sign printed; resets counted at wake.
     - Rows overload_positive, overload_negative, wake_resets.
   * - P10
     - Five corners and four trim ends take CI near 32 minutes.
     - One operating point per trim end, shorter slots and scans, a shorter overload search.
     - CI time of the clean-clone run (README).
