Design review
=============

The plan of the slice was reviewed before design by reading and hand calculation. The table keeps each
finding, how the design answers it, and the run or test that covers it. A row whose part is not built
yet says so, and its check stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both calibration phases started at code 18, so at slow the pull-up landed on the lower threshold and
       the pull-down on the upper one, and offset, band and tap error stacked to about 7%.
     - medium
     - Pull-up starts at code 0 and pull-down at 35, and both stop at the first code that reaches the lower
       threshold, judged by the same comparator.
     - The logic bench cases ``calibration_typical``, ``calibration_slow`` and ``calibration_fast``
       (``tb/logic_bench.py``) run calibration on the plant at each corner's parameters and check that both
       phases land on the lower threshold from below. The lane bench calibrates with the logic in Icarus on
       the replica curves and trip voltages that the model measures at its corner. The impedance bench runs
       the logic's ZQ command on those measurements at each corner and mismatch sample, and its rows
       ``driver_impedance``, ``termination_impedance``, ``driver_impedance_mismatch`` and
       ``termination_impedance_mismatch`` judge the output stage at the codes that the logic applies.
   * - R2
     - The dead band is narrower than one step at the low-resistance end, so the loop dithered, and a
       time-out counting code changes never fires on a pinned code.
     - medium
     - A phase ends at the first code that reaches or crosses the lower threshold. The time-out counts word
       clocks. A pinned code with its node outside the band flags at once.
     - Logic bench cases ``calibration_spread_high_slow`` (+35% at slow), ``calibration_spread_low_fast``
       (-35% at fast), ``calibration_no_resistor`` and ``calibration_resistor_far_low`` (18 ohm on ZQ) check
       the applied code and the flag. ``tests/test_calibration.py`` tests the stepping rule of the transistor
       calibration stand-in.
   * - R3
     - The receive FIFO was written at 200 MHz and read at 100 MHz, so it overflowed.
     - high
     - The FIFO is read at 200 MHz and the 8:16 stage follows it.
     - The logic reads its 4-entry FIFO at 200 MHz. The logic bench case ``strobe_clock_unrelated``, with the
       strobe 150 ppm off the logic clock, runs 12 bursts with no error or overrun.
   * - R4
     - The self-synchronising checker passes every UI, so centring from first to last pass put the strobe
       in a failing gap.
     - high
     - Strobe training centres the widest passing run whose both edges lie inside the sweep.
     - Logic bench cases ``strobe_windows_0``, ``strobe_windows_1``, ``strobe_windows_2`` and
       ``strobe_windows_3``. With none, the flag is raised and the previous codes are kept.
   * - R5
     - A 700 ps range at fast with a 390 ps window left only cut windows, so the centre was 78 ps off.
     - high
     - The delay line covers at least 1.1 ns at fast with 32 coarse taps and 8 fine settings.
     - ``benches/strobe_delay.sp`` gives a range of 1799.7 ps at fast, 2279.7 ps at typical and 3006.0 ps at
       slow (``signoff sim`` on commit 8930d7c, schematic). The row ``strobe_delay_range`` holds the
       specification's 700 ps at fast, and the crossed configuration's row of that name holds 1100 ps at the
       crossings. Not covered yet: a training trace at fast. ``doc/training_trace.png`` is from the model at
       typical (``make model-plots``).
   * - R6
     - The divide-by-4 had no reset, so word boundary and even and odd assignment changed with every reset.
     - high
     - The logic holds the divider and FIFO write side in reset through the preamble, then finds a 0 to 15
       bit slip against a fixed-seed PRBS.
     - Logic bench case ``rotations``, where the slip follows each of the 16 rotations. The lane compares its
       words at the slip that the logic trained on the model, with no search of its own, and prints the
       transistor deserializer's capture and ``rx_clk`` cycles beside the plant's, which agreed at every
       corner in the clean-clone run of commit 91e6347. ``benches/deserializer_rotation.py`` runs the
       deserializer alone after a static release at each corner (Lane: words compared at the logic's bit
       slip).
   * - R7
     - A code change on a running strobe can cut a runt pulse out of the tap select.
     - medium
     - The delay line registers its code in the strobe domain.
     - The logic loads strobe codes only under ``rx_reset``. The bench's monitor fails every logic bench case
       on a change outside it, and the case ``code_change_under_reset`` checks that a register write alone
       leaves the applied codes until the next burst. ``benches/strobe_delay_step.sp`` loads codes under
       ``rx_reset`` across every coarse boundary while DQS toggles and counts runt, lost and extra pulses
       after each release, none at typical, slow and fast (rows ``strobe_code_change_runts``,
       ``strobe_code_change_lost`` and ``strobe_code_change_extra``, ``signoff sim`` on commit 8930d7c,
       schematic). The code register is now a set of latches open under ``rx_reset`` (V20).
   * - R8
     - The model knew the delay steps but not the absolute delay from the DQS pad to the sampling instant.
     - medium
     - One deck measures the code-to-sampling-instant table at each corner.
     - The model bench measures each line's code-to-sampling-instant table from one strobe run that measures
       every coarse tap's own path and the fine steps at tap 0, with a small sampling-instant deck, and stops
       when the table lies more than 20 ps off a direct run at code 255. ``strobe_table_check_ps`` read 1.9,
       15.8 and 0.7 ps at typical, slow and fast in the clean-clone run of commit 91e6347 (model), and within
       1.8 ps over eight mismatch samples at typical before the latch register
       (``signoff sim signoff/cedova.toml model --corner typical --samples 8``, Model: extra clock rises in
       the mismatch samples). The model places the strobe with the crossing of a running strobe, which moved
       its sampling instants 153 ps later at typical (clean-clone run of commit 00c0e5f, model, Lane: strobe
       codes trained on the model sample early). The lane runs on the codes that the logic trains on the
       model, and the rows ``model_eye_height`` and ``model_eye_width`` compare its eye with the model's at
       every corner, at worst 4.47% and 15.31% at slow in the clean-clone run of commit 91e6347.
   * - R9
     - Crosstalk was counted on one rail and the low supply was left out, so the slow eye came to 160 to
       200 mV.
     - high
     - The aggressors launch with the victim's edges, the pad edge is at most 80 ps at slow, and the eye
       budget counts both rails.
     - The lane launches both aggressors at the victim's measured pad timing and edge rate (``tx_offset_ps``,
       ``tx_edge_20_80_ps``), and the row ``eye_height`` judges its ``eye_height_mv`` at every corner. It read
       237.6, 221.3 and 247.5 mV at typical, slow and fast in the clean-clone run of commit 91e6347 (output
       stage extracted). Not covered yet: a lane run with quiet aggressors to compare with.
   * - R10
     - The timing budget gave the strobe terms 0.08 UI and left crosstalk out of the width.
     - medium
     - Design targets of 15 ps per delay step, 8 ps receiver duty error, 8 ps rise and fall difference,
       10 ps serializer even and odd difference.
     - The model bench prints the timing margin at every corner, and in its log the strobe receiver and delay
       duty figures. The rows ``timing_margin`` and ``timing_margin_mismatch`` judge it. They read 0.4601,
       0.3874 and 0.4625 UI at typical, slow and fast and 0.3809 to 0.4388 UI over eight mismatch samples at
       typical in the clean-clone run of commit 91e6347 (model).
   * - R11
     - The Vref step was 12.0 mV at fast, exactly its budget.
     - low
     - The ladder spans 0.58 to 0.92 VDDQ, 10.2 mV a step at fast.
     - ``benches/vref_dac.sp`` prints every level and the largest step, 9.20, 9.68 and 10.17 mV at slow,
       typical and fast (schematic, ``signoff sim`` at each corner, Vref DAC: settling of a one-code step),
       and the row ``vref_dac_max_step`` of the crossed configuration holds it at the crossings. The model
       bench prints the 64 levels it uses at its corner, whose largest step (``vref_max_step_mv``) read the
       same 9.68, 9.20 and 10.17 mV at typical, slow and fast in the clean-clone run of commit 91e6347.
   * - R12
     - The planted layout fault moved the impedance by only 3 to 5%, inside the window.
     - medium
     - The planted layout fault straps the first always-on pull-down leg to the pad on the switch side of
       its resistor, which takes the pull-down at code 18 at typical from 44.99 to 38.42 ohm.
     - ``leg_strapped_to_pad`` in ``signoff/output_stage.toml`` is caught by LVS (65 resistors in the layout
       against 66). signoff simulates no extraction that fails LVS, so the same patch is the fault
       ``leg_strapped_to_pad_impedance``, whose command is the project's own Magic extraction and impedance
       check (``layout/stage_impedance.py``). It reads the patched pull-down at code 18 at typical at 38.43
       ohm, out of its window, and the drawn one at 44.99 ohm (``signoff run signoff/output_stage.toml``,
       extracted layout, Faults on the drawn output stage).

Findings of the second review
-----------------------------

These cases were found by reading the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An extraction of capacitance alone hides the resistance of the pad and supply straps. About 1.5 ohm
       of strap would take a 47.2 ohm pull-down above 48.15 ohm while the bench still reads 47.2 ohm, and
       calibration does not see it because the replicas have their own routing.
     - high
     - The impedance and return-loss benches add the pad and supply straps' resistance, computed from the
       drawn GDS and the kit's metal sheet resistance at the corner, 0.46 ohm at typical and up to 0.71 ohm
       at slow, which puts the calibration's worst sums at 5.5% and 6.4%.
     - ``model/impedance_bench.py`` and ``tests/test_straps.py``, with the metal term in the README's
       calibration error table. The slice's extraction stays capacitance only, because a trial with
       resistance gave pieces of up to 3.1 kohm on the pad net (Output stage layout).
   * - S2
     - No row depends on the real ZQ comparators or reference ladder, so a comparator tripping 20 mV low,
       or one with swapped inputs, passes every row.
     - high
     - Calibration runs on the transistor comparators and ladder at each corner.
     - The model measures the zq_comparator trip voltages, the zq_reference taps and the replica curves at
       each corner and mismatch sample, and the logic calibrates on them in the lane bench and in the
       impedance and return-loss benches, whose rows (``driver_impedance``, ``termination_impedance`` and
       ``return_loss``) judge the output stage at the landed codes. In a scratch copy with the comparator's
       input pair exchanged, the decision-time measures found no crossing, so both impedance rows read no
       value and fail.
   * - S3
     - After a write the receiver's own strobe has clocked the divider, and between directions the
       terminated DQS lines sit at zero differential, so read data arrives with a divider in any phase.
     - high
     - The logic holds the divide-by-4 and FIFO write side in reset whenever the far end is not driving
       DQS, and releases them in each receive preamble.
     - Logic bench case ``read_write_read``, and the bench's monitor ``rx_reset_rule`` (``tb/harness.py``) in
       every case, which fails when ``rx_reset`` is low while the far end does not drive DQS (see V16). The
       strobe receiver's enable (``rx_en``) holds a writing slice's own strobe low, which
       ``benches/strobe_receiver.sp`` prints as ``disabled_out_low`` (Strobe receiver: enable). Not covered
       yet: no row judges that flag.
   * - S4
     - A stored bit slip restored after a channel switch can be 2 bits off when the reset release lands
       near a strobe edge.
     - medium
     - ``rx_reset`` is released while the far end holds DQS at a driven static level, or the slip search
       repeats after every channel switch.
     - The slip search repeats after every channel switch. Logic bench case ``channel_switch`` trains both
       channels and switches back and forth, and each channel reads with its own slip. The lane releases
       ``rx_reset`` while DQS is static at every corner, and fails if a strobe edge lies near the release or
       the divider is not in its reset state there (``test_release_sits_in_the_static_span`` and
       ``test_deserializer_rotation_fails_out_of_reset_or_on_a_running_strobe`` in
       ``tests/test_lane_bench.py``). Not covered yet: no case moves the slip across a switch and checks that
       ``slip_moved`` rises.

Findings of the review of the first lane
----------------------------------------

These cases were found by reading the first lane's netlists, benches and waveforms, with short block runs
at the named and crossed corners. V10 to V12 were found when the changed plan was read once more.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The channel was not a 45 ohm line. Its skin branches carried about 850 nH/m against 277 nH/m of
       external inductance, so Zc was 87 ohm at 10 MHz and 58 ohm at 800 MHz, the writer's pad swung from
       0.62 V to 2.18 V and the driver's energy read negative.
     - high
     - Both channels are rebuilt from per-unit-length parameters on 0.7 m and 0.3 m routes, with the loss
       in constant-resistance sections behind a T line.
     - ``test_fitted_line_meets_loss_and_impedance`` in ``tests/test_channel.py`` computes Zc of the line that
       the committed parameters give, 44.98 to 47.66 ohm on the long channel from 100 MHz to 1.6 GHz
       (``python model/channel.py report`` on commit ca273fd, Channel figures through scikit-rf), and
       ``test_characteristic_impedance_catches_heavy_skin_branches`` fails the earlier skin branches. The lane
       prints both pads' extremes and every energy part, and fails on a negative part
       (``test_negative_energy_parts_are_named``). In the clean-clone run of commit 91e6347 the typical lane
       made 0 errors in 128 bits with 20.45 pJ/bit and no negative part, with the writer's pad within 0.82 to
       1.94 V and the reader's within 1.01 to 1.79 V (output stage extracted).
   * - V2
     - The fine loads covered 0.65 to 0.71 of a tap and the selects shared their lines, so coarse
       boundaries stepped by 20 to 120 ps.
     - high
     - Balanced inverter-pair taps with a dummy on the middle node, a leaf inverter into an equal-depth
       select tree, and a fine stage covering about 0.9 of a tap.
     - ``benches/strobe_delay.sp`` on the schematic: largest step 11.81, 14.68 and 9.39 ps at typical, slow
       and fast, monotonic at every corner (``signoff sim`` on commit 8930d7c), judged by the rows
       ``strobe_delay_step`` (the specification's 30 ps at slow), ``strobe_delay_step_target`` (15 ps) and
       ``strobe_delay_monotonic``. At the crossings the line steps 19.3 ps at slow_cold and steps back 3.1 ps
       at fast_high_rc_hot (``signoff sim crossed/crossed.toml strobe_delay`` on commit 129fab8, Crossed
       corners), which stand in ``signoff/pending`` as ``crossed:spec:strobe_delay_max_step`` and
       ``crossed:spec:strobe_delay_monotonic``.
   * - V3
     - The register opened on the fall of the first fine stage, after the old and new taps stopped
       agreeing, and its latches had no reset.
     - high
     - The register is written from the line's own selected rising edge in Gray order, and is transparent
       under ``rx_reset``.
     - ``benches/strobe_delay_step.sp`` loads codes under ``rx_reset`` across every coarse boundary while DQS
       toggles, with no runt, lost or extra pulse at typical, slow and fast (rows
       ``strobe_code_change_runts``, ``strobe_code_change_lost`` and ``strobe_code_change_extra``,
       ``signoff sim`` on commit 8930d7c, schematic). The register is now a set of latches written only under
       ``rx_reset`` (V20). Not covered yet: the step bench at the crossed corners (``crossed_rows`` in
       ``signoff/pending``).
   * - V4
     - At slow the one-line strobe's low pulse collapsed with the code and the delayed strobe's duty grew,
       so the slow lane made an error.
     - high
     - Two matched receiver-and-line paths, one from each DQS crossing, each with its own code, and only
       rising edges used.
     - The every-code bench's row ``strobe_receiver_pair_skew`` puts the two receivers' rising edges within
       0.36, 0.35 and 0.15 ps of half a strobe period at typical, slow and fast. The lane at each corner, on
       the codes that the logic trained on the model, made 0 errors in 128 bits with 237.6, 221.3 and 247.5 mV
       at the slicers' sampling instants (rows ``prbs``, ``prbs_bits`` and ``eye_height``). Both come from the
       clean-clone run of commit 91e6347 (output stage extracted, every other block schematic). The lane's
       training is described in Lane on the codes that the logic trains.
   * - V5
     - The Vref DAC's output resistance was 80 to 120 kohm, so a one-code step took 0.28 to 0.49 us.
     - medium
     - A one-hot tap select in two levels (two 16 um PMOS in series) and ladder units of about 130 ohm.
       The logic waits 10 word clocks after each Vref code.
     - ``benches/vref_dac.sp`` prints ``settle_ns``, 55.1, 52.6 and 54.4 ns at slow, typical and fast
       (schematic, ``signoff sim`` at each corner, Vref DAC: settling of a one-code step). The logic bench
       case ``vref_wait`` checks that every burst starts 100 ns or more after its code, and its shortest wait
       is 120 ns (Logic: Vref change just before a burst). At slow_cold (ss, 1.71 V, -40 C) a step from code 0
       to 1 was still outside half a step when the run ended 120 ns after it in the whole crossed run of
       commit d87ea46, and 80 to 120 ns after the step it averaged 7.2 mV short in the crossed runs of commit
       4f18994 (Crossed corners). It stands in ``signoff/pending`` as ``crossed:spec:vref_dac_settle``. The
       lane starts the reader's DAC from its own operating point at the trained code, with its supply and code
       inputs at their levels from the start, because the supply ramp had pulled Vref 10 to 120 mV low (Lane:
       Vref droop at the start of the run). Its largest departure over the compared bits
       (``reader_vref_error_v``) was 3.2, 1.7 and 4.8 mV at typical, slow and fast in the clean-clone run of
       commit 91e6347 (see V26).
   * - V6
     - The ZQ comparator decided 2 mV in 11.0 ns at the worst crossing and was read 10 ns after a step.
     - medium
     - The logic reads the comparators 3 word clocks after each step. The comparator is unchanged.
     - ``benches/zq_comparator.sp`` prints ``decision_ns`` at 1 mV, 14.7 ns at worst over the named corners
       and the crossings, at slow_cold (schematic, crossed runs of commit 4f18994, Crossed corners), against
       the 20 ns of the crossed row ``zq_comparator_decision``. The model's own comparator deck, whose
       decision time the logic calibrates on in the lane bench, read 17.59, 19.35 and 14.80 ns at typical,
       slow and fast in the clean-clone run of commit 91e6347. The logic bench case
       ``calibration_comparator_28ns`` passes with comparators deciding in 28 ns.
   * - V7
     - A pinned phase kept the previous codes, which after reset means none.
     - medium
     - A pinned phase applies its end code and raises its flag.
     - Logic bench cases ``calibration_spread_high_slow`` (+35% at slow) and ``calibration_spread_low_fast``
       (-35% at fast) check the applied code and the flag.
   * - V8
     - The readers passed NaN, inf, 1E+32, repeated figures, windows past the wave and stale output files
       on as figures.
     - medium
     - Readers reject them, ``spice.run`` deletes outputs first, and a log with an ignored line, an unknown
       command, a failed write or a missing vector fails the run.
     - ``tests/test_spice.py``, ``tests/test_measure.py``, ``tests/test_lane_bench.py`` and
       ``tests/test_calibration.py``.
   * - V9
     - A lane corner cost about 45 CPU minutes and CI about an hour.
     - high
     - Training moves to the logic on the model, the lane's own code searches and training run are gone,
       the reader's predrivers are held at their last stages, and every deck runs with ``skywaterpdk``,
       device bypass and an 8 ps maximum step, within 2 ps of a tight run at every corner. The model's
       strobe tables come from one run with the codes stepped between strobe edges and a small
       sampling-instant deck (Model: strobe deck cost).
     - The lane bench prints ``cpu_s`` and the model bench ``cpu_total_s``. The figures are in the README and
       in ``doc/notes/lane-cost.md``. The model's three strobe decks took 164, 155 and 163 CPU s at typical,
       slow and fast in the clean-clone run of commit 91e6347, against about 1000 before (Model: strobe deck
       cost). In that run the long-channel lane corners printed 1398, 1389 and 1509 CPU s, most of it the lane
       deck of 114 to 115 ns, against 20 minutes (``lane_cpu_time``), and the whole CI took 3619 s on 8 cores
       (``ci_time``).
   * - V10
     - Per-line strobe training failed when the other line sat at its reset code, and one line swept
       alone sees windows only every 2 UI.
     - high
     - Both codes are swept together on whole words first, then each line is trimmed alone on its own
       slicer's bits with the slip held.
     - Logic bench cases ``strobe_reset_codes_outside`` and ``strobe_lines_one_ui_apart``.
   * - V11
     - A module-length route could not be within 10% of 45 ohm at 8 dB.
     - medium
     - The long channel is 0.7 m and the short 0.3 m, each with its own skin resistance, and the coupling is
       refitted to 2% far-end crosstalk at 0.7 m.
     - ``tests/test_channel.py``: Zc (``test_netlist_impedance_near_45_ohm``), loss in an ngspice AC run
       (``test_netlist_loss_at_800mhz``, 8.013 and 3.001 dB from ``python model/channel.py report`` on commit
       ca273fd), crosstalk from each aggressor (``test_far_end_crosstalk_long``, 2.00%, Channels from physical
       parameters) and the pulse response against S21 (``test_pulse_response_against_model``).
   * - V12
     - A register clocked from the line's input writes at a fixed delay, so some boundary always has a live
       edge at that instant.
     - medium
     - The register is written from the selected rising edge, with Gray-order select changes.
     - ``benches/strobe_delay_step.sp`` at every coarse boundary and corner, rows
       ``strobe_code_change_runts``, ``strobe_code_change_lost`` and ``strobe_code_change_extra`` (see V3).
       The register is now written only under ``rx_reset`` (V20).

Smaller budget misses found in the same review: the reference ladder's tap error is mended (3 sigma
0.72 mV over 30 samples at typical). The predriver overlap (24.4 ps at fast against 20 ps, on the
1.3 pF load of that time) is met by the fourth attempt of V21. The slicer offset (6.6 mV rms over eight
seeds against 4 mV) and the switch share (12.5% of the pull-down leg at ss, 1.71 V, 125 C with low
resistors against 10%) stay open, with their reasons in their design notes and rows in
``signoff/pending``.

Findings of the review of the trained lane and the drawn output stage
---------------------------------------------------------------------

The slice was reviewed again once the logic, the model, the three corners and the drawn output stage
had landed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V13
     - The unclocked comparators fed 31 flip-flops directly. A phase register that caught half of a phase
       change read idle, done never pulsed and the top level waited in ZQ for ever.
     - high
     - A two-flop synchroniser on each comparator output, read after it, and a watchdog in the top level
       that ends a calibration after both phases' time-outs with the sweeps' end codes and a status bit.
     - Logic bench cases ``calibration_decision_phases``, ``calibration_unknown_for_a_clock`` and
       ``calibration_watchdog`` (note Logic: comparator outputs read without a synchroniser).
   * - V14
     - The word compare was one 100 MHz cycle, 12.1 ns against 9.69 ns at ss_100C_1v60 with a 5% late
       derate.
     - high
     - The mismatch bits are registered and counted into the sum a cycle later.
     - The flow rows ``flow_setup_slow`` and ``flow_setup_fast`` (note Logic: word compare longer than a
       word clock).
   * - V15
     - A register write while busy reached the pins: a channel switch during strobe training moved
       ``vref_code`` mid-sweep and stored the results under the other channel.
     - high
     - The channel is latched with the command, the select and the active channel's registers hold until
       the command ends, and a refused write sets ``refused``.
     - Logic bench case ``writes_refused_during_training`` (note Logic: register writes reached the pins
       during a command).
   * - V16
     - ``rx_reset`` rose 5 ns after the far end stopped DQS, and the bench's monitor, sampling on falling
       clock edges, missed it.
     - medium
     - ``rx_reset`` rises one word clock earlier.
     - The bench's monitor ``rx_reset_rule`` (``tb/harness.py``) on every edge of ``rx_reset`` and at the end
       of each drive, in every case (note Logic: divider running after the far end stops DQS).
   * - V17
     - The reset test started with ``reset_n`` low and the clock running, so a flip-flop with a
       synchronous or missing reset still passed.
     - medium
     - The test starts with ``reset_n`` high, drops it with no clock, and counts unknown outputs before
       the first clock edge as well as after.
     - ``logic_reset`` (``tb/reset_test.sv``). The pull-up code register made synchronous in a copy gave
       36 unknown bits before the first edge.
   * - V18
     - The model-against-transistor rows compared unlike things: the model's own training (Vref code 34)
       against the lane at the logic's (35), with the lane sampling at its clocks' rise and the model at
       its table instants, and width found around the best phase on both sides, so the strobe path never
       entered it.
     - high
     - The lane bench evaluates the model at the logic's codes and Vref on the lane's burst, both sides take
       the slicer's sampling instant as its clock's rise plus the slicer deck's delay, and each side places
       its instants in its own eye at Vref. ``sampling_offset_ps`` is the lane's offset minus the model's.
     - The lane rows ``lane_sampling_offset`` and ``lane_short_sampling_offset`` (within 50 ps, which a
       100 ps table error breaks) at every corner: 1.3, 13.5 and 1.8 ps over the long channel and -8.2,
       -19.1 and -10.2 ps over the short one (``signoff sim`` of ``lane`` and ``lane_short`` on commit
       12fc83d). ``test_lane_sampling_offsets_in_both_orders``,
       ``test_prbs_figures_at_the_logic_codes_and_their_offsets`` and
       ``test_offset_from_centre_signed_and_wrapped`` (note Model: compared with the lane on like terms).
   * - V19
     - The margin left out transmit and strobe timing: one mean edge, DQ and DQS launched from one ideal
       ramp, every bit exactly 1 UI, DQS at exactly 50% duty, and no vertical mask.
     - medium
     - The transmit timing deck gives each edge kind's delay at each parity, the bit widths, the DQS duty
       and the DQ to DQS skew. The model builds the victim from separate rising and falling responses,
       finds each parity's eye by a two-state search, moves clk_c by the strobe's duty at the reader's pad,
       and holds the eye to the slicer's sensitivity mask. Every margin is stated as twice the smaller
       one-sided distance.
     - The model rows ``timing_margin``, ``timing_margin_mismatch`` and ``timing_margin_short`` at every
       corner, and ``test_edge_eye_of_each_parity_follows_its_own_edges``,
       ``test_edge_wave_launches_each_kind_and_parity_on_its_own``,
       ``test_running_strobe_crossings_and_duty`` and the ``transmit_figures`` tests of
       ``tests/test_blocks.py``. The long margin moved from 0.460, 0.387 and 0.463 UI to 0.458, 0.410 and
       0.466 UI, and the lane's width minus the model's at the logic's Vref from -0.069, -0.078 and -0.053
       UI to -0.048, -0.046 and -0.033 UI (note Model: transmit and strobe timing in the margin).
   * - V20
     - The strobe delay benches read each code on the first rising edge after a register write on a
       running strobe, a mode that the product never enters, because the logic loads codes only under
       rx_reset.
     - high
     - The code register is eight latches, open while rx_reset is high and holding while it is low
       (628 MOSFETs a line against 688). The every-code bench loads each code under a reset pulse and
       reads it three periods later. The step bench loads codes across every coarse boundary under
       rx_reset while DQS toggles and releases three periods later. Largest step 11.81, 14.68 and
       9.39 ps at typical, slow and fast, monotonic at every corner, no runt, lost or extra pulse, and
       the first edge after a release within 2.3, 4.2 and 27.3 ps of the settled edge.
     - ``strobe_delay`` and ``strobe_delay_step`` at every corner, rows ``strobe_delay_step_target``,
       ``strobe_delay_monotonic``, ``strobe_code_change_runts``, ``strobe_code_change_lost`` and
       ``strobe_code_change_extra`` (notes Strobe delay line and Strobe delay bench: time step and search
       window of the settled sweep). The fault ``fine_loads_wrong_bits`` on the short bench
       ``strobe_delay_fine`` guards the fine stage. ``fine_dnl`` reads 0.409, 0.462 and 0.356 on a patched
       copy (Strobe delay line) against 0.145, 0.106 and 0.113 clean in the clean-clone run of commit 91e6347.
   * - V21
     - The predriver bench loaded the pad with 1.3 pF, 6.5 times the specification's 200 fF, and its 80 ps
       edge budget rejected two of three overlap attempts on that load. The pull-up groups gated through
       three-high nands and the pull-down groups through two-high ones, which spread the overlap over
       corners.
     - medium
     - The bench drives the 45 ohm line with 200 fF at the pad. The present blocks and the three earlier
       attempts were judged again on it, and a fourth attempt decodes code and enable into one static bit
       a group, so both arrays gate through two-high nands. Its overlap is 5.1, 0 and 17.5 ps at typical,
       slow and fast, its pad edges at slow 59.1 and 46.2 ps, and 17.5 ps of overlap at the worst
       crossing. The switch share is unchanged and stays open (``output_stage_switch_share``).
     - ``benches/predriver.sp`` at every corner and crossing, then the lane at every corner with attempt 4 in
       place (``signoff sim signoff/cedova.toml lane``, drawn output stage): no error in 128 bits, eye height
       220.5, 208.1 and 241.1 mV, width error 12.98, 8.85 and 4.57% (note Predriver: break before make and
       matched pad delays).
   * - V22
     - A lane corner cost 1500 to 1670 CPU s with the machine to itself, most of it the two strobe lines.
     - medium
     - The latch register of V20 first. A 10 ns lane timed at each corner before and after it shows
       iterations 0.2 to 0.5% lower, below what the runs resolve, so a shorter line, which would save
       about 5% and leave 1.35 ns of range at fast, was not tried. A lane deck also holds 4.1 GB, so
       with the short-channel lane no more than three run at once (Lane: memory of six lane decks at
       once).
     - The lane's printed CPU time and the pending rows ``lane_cpu_time`` and ``ci_time`` (note Lane
       simulation cost).
   * - V23
     - The pending row ``cedova:faults`` excused all four faults, the two caught ones included.
     - high
     - One pending row for each missed fault item.
     - The faults result that CI prints, against ``cedova:faults:slicer_input_quarter_width`` and
       ``cedova:faults:pulldown_leg_resistor_length``.
   * - V24
     - The layout fault's impedance effect was blamed on sign-off and judged by a pytest case outside it.
     - medium
     - A ``[[fault]]`` entry with ``build = "make gds"``, the project's extraction and impedance check as
       its command, and the text that it prints out of the window.
     - ``leg_strapped_to_pad_impedance`` in ``signoff/output_stage.toml`` (see R12). The crossed corners
       are the configuration ``crossed/crossed.toml``, whose rows hold the blocks' budgets and which
       ``make crossed`` runs through ``signoff run --only spec``. ``char/crossed.py`` and its judging are
       gone, and so is ``char/high_time.py``, whose runs are the configuration ``char/high_time.toml``
       (``make high-time``). Note Crossed corners.
   * - V25
     - Energy per bit read every supply over one window at the reader's arrival, so the writer's supplies
       were read up to 7.5 bits past the burst, and four of the lane's measurements had no known-answer
       test.
     - medium
     - The writer's supplies are read over the counted bits as they leave the writer and the reader's
       over the same bits as they arrive. Typical energy is 20.54 pJ per bit against 20.53 pJ before.
     - ``tests/test_lane_bench.py`` and ``tests/test_model_bench.py``: synthetic currents with one known
       window on each side (``test_energy_parts_each_side_over_its_own_bits``), ``received_words``
       (``test_received_words_known_bytes_in_port_order_after_the_release``), the transmit edges
       (``test_transmit_edges_known_offset_spread_and_rise_time``) and ``prbs_figures`` with unequal even and
       odd instants in both orders (``test_prbs_figures_height_follows_each_line_to_its_own_bits``). The two
       assertions that could not fail now check an exact delay (``test_lane_figures_known_answer``) and the
       PRBS length (``test_stream_is_the_logic_read_burst``) (note Lane: energy per bit over each side's own
       bits).
   * - V26
     - The lane held the reader's Vref node through an ideal switch from an ideal source until the reset
       release.
     - low
     - The reader's DAC starts from its own operating point at the corner and code, written as initial
       conditions on every DAC node, with its supply and code inputs at their levels from the start. No
       testbench element touches the DAC.
     - The lane's ``reader_vref_error_v``, 3.2, 1.7 and 4.8 mV at typical, slow and fast in the clean-clone
       run of commit 91e6347 (output stage extracted), and
       ``test_lane_deck_starts_the_dac_without_an_ideal_element_on_the_ip`` in ``tests/test_lane_bench.py``
       (note Lane: Vref DAC started from its operating point).
   * - V27
     - The channel's constants as a textbook line give 8.40 dB and 46.0 to 49.4 ohm, the netlist 8.01 dB,
       and the README's 45.0 to 47.7 ohm described neither. scikit-rf was never imported.
     - low
     - S-parameters, cascades and the pulse check come from scikit-rf, and each loss and impedance figure
       is named for what it describes: the netlist in ngspice AC, the constants as a textbook line, and
       the fitted line.
     - ``tests/test_channel.py``: the netlist loses 8.01 dB at 800 MHz with an image impedance of 44.97 to
       45.15 ohm; the constants' 8.40 dB stays a strict expected failure with its row
       ``channel_constants_loss`` in ``signoff/pending`` (note Channel figures through scikit-rf).
   * - V28
     - Two synchroniser flip-flops in front of a read 3 clocks after a 4-clock step would sample 10 ns
       after the pins moved, so every phase would land one code late, 7.2% and 8.0% in the error sums.
     - high
     - A step every 6 word clocks, read on the next step edge, 30 ns after the pins move, a 9-bit phase
       timer for the 288-clock time-out, and the watchdog at 640 word clocks.
     - Logic bench cases ``calibration_typical``, ``calibration_slow`` and ``calibration_fast`` at each
       corner's measured decision time, and ``calibration_decision_phases``. The stretch row
       ``zq_convergence`` read 222, 210 and 228 word clocks at typical, slow and fast in the clean-clone run
       of commit 91e6347 (model).
   * - V29
     - The locked rows ``model_eye_height`` and ``model_eye_width`` have only a maximum and judge a
       magnitude, so signed errors under those names would fail whenever the model read low.
     - high
     - The magnitudes stay under the locked names, and the signed errors print as
       ``height_error_signed_pct`` and ``width_error_signed_pct`` with project rows from -20 to 20%.
     - The rows ``lane_model_eye_height_signed``, ``lane_model_eye_width_signed`` and their ``lane_short``
       twins: height 0.95, -3.73 and 1.91% and width 8.82, 8.53 and 5.98% over the long channel, height
       2.54, 2.84 and 2.92% and width 4.01, 4.01 and 3.05% over the short one (commit 12fc83d), and
       ``test_signed_error_keeps_its_sign``.
   * - V30
     - A command, then a CONTROL write on the next clock: the select changed with nothing refused, because
       ``busy`` rises a clock after the command.
     - medium
     - The hold and the refusal start at the command's own write.
     - Logic bench case ``back_to_back_writes``.
   * - V31
     - In a two-cycle compare, a burst whose only error is in its last compared word would pass.
     - medium
     - One drain clock before the judgement.
     - Logic bench case ``single_error_bursts``, which failed with the drain state taken out of a copy.
   * - V32
     - A configuration of its own for the crossed corners has no locked limits file, so its lock check
       fails on every run, and a variant of the slice's configuration would inherit every locked row and
       the lane at every crossing.
     - low
     - The crossed configuration holds only the crossings and the blocks' budget rows, and is run with
       ``--only spec``. Its verdict is PARTIAL at best, and each crossed miss is a row of
       ``signoff/pending`` under ``crossed:spec:ROW``.
     - ``make crossed`` (note Crossed corners).

Findings of the review of the completed specification
-----------------------------------------------------

V36, V37 and V40 concern the drawn receive path, which is not built yet (``slicer_layout`` and
``strobe_delay_layout`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V33
     - The offset trim's loopback could not run: rx_en and the strobe words came from the controller,
       the logic's only write burst had termination off for 11 words, and rx_reset followed the read
       schedule, so no slicer would decide and the search would write the end code into a good slicer.
     - high
     - The logic owns rx_en, the strobe words, tx_data and rx_select while the trim runs, sends its own
       strobe with DQ high, and releases and raises rx_reset around each count. A trim whose counts
       never complete keeps the middle codes and raises ``silent``. The plant of the logic bench checks
       the loopback's rules on every clock.
     - Logic bench cases ``trim_typical``, ``trim_slow``, ``trim_fast``, ``trim_strobe_phases``,
       ``trim_without_strobe``, ``trim_offset_beyond_range``, ``trim_reset`` and
       ``controller_pins_pass_through``; the lane on the trimmed codes.
   * - V34
     - A trim run once at the reset Vref and shared by both channels leaves 1 to 2 mV of a 20 mV offset
       at the channels' own Vref codes.
     - medium
     - Each channel trims at its own trained Vref (ZQ, strobe, Vref, trim, Vref, strobe). The codes are
       held per channel in TRIM (0xE, 0xF) and loaded by a channel switch.
     - Logic bench case ``trim_channel_switch``; the model bench trims each channel's slicers at its
       trained Vref and prints the landed codes and residuals (``trim_code_*``, ``trim_residual_*``).
   * - V35
     - A signed 5-bit trim cannot give +-20 mV at the lowest-gain corner and 1.5 mV a step at the
       highest, and the trim and select widen the aperture.
     - high
     - A signed 6-bit trim on dp and dn with every capacitor in one width bin, a select with equal
       drivers on every gate, a 10 um input pair and a 20 um tail. The residual budget is one step.
     - Rows ``slicer_trim_low``, ``slicer_trim_high``, ``slicer_trim_step``, ``slicer_trim_monotonic``,
       ``slicer_trim_residual``, ``slicer_aperture`` and ``slicer_resolve`` of the slicer bench at every
       corner (commit a057041, schematic): residual 0.33, 0.17 and 0.35 mV at typical, slow and fast,
       largest step 0.848, 0.684 and 1.012 mV, code 0 at -22.60, -19.81 and -26.35 mV, aperture 56.2,
       70.4 and 43.1 ps. The step at fast, the range at slow and the aperture are not met and are listed
       in ``signoff/pending`` with three attempts each. ``slicer_trim_residual_mismatch`` judges the
       residual over eight mismatch seeds in the model: 0.415 to 1.050 mV, 0.74 mV rms of each seed's
       largest, within the 4 mV offset budget but 1.050 mV at one seed against one step (CI run of
       commit df946c1, note Slicer: residual after trim through the pad, listed in ``signoff/pending``).
   * - V38
     - 37 of 247 bad-input probes were not rejected by the readers.
     - medium
     - One ngspice runner and one wave reader serve the whole project, and every reader fails with the
       file and line of the value it rejects.
     - The pytest cases of ``tests/test_measure.py``, ``test_channel.py``, ``test_char.py``,
       ``test_flow.py``, ``test_merge_fingers.py``, ``test_stage_impedance.py``,
       ``test_strobe_steps.py``, ``test_lane_training.py`` and ``test_train.py`` (note Readers that
       passed bad input).
   * - V39
     - The logic guide's table of trained codes disagreed with what the corner files train.
     - low
     - The table is generated from the corner files by ``tb/trained_table.py``.
     - The generated table in the logic guide, from the committed corner files.

Faults found on the built slice
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The slice wired the lower comparator's ``outn`` to ``zq_low``, so calibration ended at codes 0
       and 35 (72.1 and 33.2 ohm at typical) with no flag.
     - high
     - ``zq_low`` is the comparator's ``outp``.
     - Bench ``slice_calibration`` at every corner (note Calibration: the lower comparator's port
       wired inverted).
   * - F2
     - The datasheet's long-channel one-sided margin repeated the short channel's figures, and it did
       not say that calibration codes are not tracked over temperature and supply.
     - low
     - The long channel's figures, and a sentence on running the calibration again.
     - The datasheet's Timing margin and Impedance calibration sections.
