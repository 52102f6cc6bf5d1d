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
     - The lane testbench steps the transistor replicas with the transistor comparators at its corner and
       prints both landings (``pu_code``, ``pd_code`` and the calibration trace). The impedance rows and the
       logic bench case per corner are not built yet.
   * - R2
     - The dead band is narrower than one step at the low-resistance end, so the loop dithered, and a
       time-out counting code changes never fires on a pinned code.
     - medium
     - A phase ends at the first code that reaches or crosses the lower threshold. The time-out counts word
       clocks. A pinned code with its node outside the band flags at once.
     - The stepping rule and the pinned-code flag are tested in ``tests/test_calibration.py`` and run on the
       transistor replicas by the lane testbench. The logic bench cases at -35% and +35% spread, a missing
       and a far-off resistor are not built yet.
   * - R3
     - The receive FIFO was written at 200 MHz and read at 100 MHz, so it overflowed.
     - high
     - The FIFO is read at 200 MHz and the 8:16 stage follows it.
     - Not built yet (logic).
   * - R4
     - The self-synchronising checker passes every UI, so centring from first to last pass put the strobe
       in a failing gap.
     - high
     - Strobe training centres the widest passing run whose both edges lie inside the sweep.
     - Not built yet (logic).
   * - R5
     - A 700 ps range at fast with a 390 ps window left only cut windows, so the centre was 78 ps off.
     - high
     - The delay line covers at least 1.1 ns at fast with 32 coarse taps and 8 fine settings.
     - ``benches/strobe_delay.sp`` prints ``range_ps`` and ``max_step_ps`` over every code. Run through
       ``signoff sim`` on the schematic it gave a range of 2827 ps at typical and 2166 ps at fast, and a
       largest step of 113.6 ps at typical and 65.8 ps at fast, at coarse boundaries, which misses the
       15 ps target and the 30 ps row. At slow the sweep stops at code 98. The training trace plot at
       fast is not built yet.
   * - R6
     - The divide-by-4 had no reset, so word boundary and even and odd assignment changed with every reset.
     - high
     - The logic holds the divider and FIFO write side in reset through the preamble, then finds a 0 to 15
       bit slip against a fixed-seed PRBS.
     - The deserializer holds its divider in ``rx_reset``. The lane compares words after one offset search
       of its own, a stand-in for the bit slip. The logic case with each of the 16 rotations is not built yet.
   * - R7
     - A code change on a running strobe can cut a runt pulse out of the tap select.
     - medium
     - The delay line registers its code in the strobe domain.
     - ``benches/strobe_delay.sp`` changes the code on a running strobe and prints ``runt_pulses`` and
       ``min_pulse_ps``.
   * - R8
     - The model knew the delay steps but not the absolute delay from the DQS pad to the sampling instant.
     - medium
     - One deck measures the code-to-sampling-instant table at each corner.
     - The lane testbench measures the strobe path delay against code at its corner and picks ``dqs_code``
       from it. A short training run of the lane then measures where clk_t and clk_c rise against the
       centre of the data eye at the receiver pad (``training_clk_t_late_ps``, ``training_clk_c_late_ps``)
       and moves the code by that error on the measured delays. The deck for the model's table and the
       model rows are not built yet.
   * - R9
     - Crosstalk was counted on one rail and the low supply was left out, so the slow eye came to 160 to
       200 mV.
     - high
     - The aggressors launch with the victim's edges, the pad edge is at most 80 ps at slow, and the eye
       budget counts both rails.
     - The lane launches both aggressors at the victim's measured pad timing and edge rate
       (``tx_offset_ps``, ``tx_edge_20_80_ps``) and prints ``eye_height_mv``. The comparison with quiet
       aggressors and the slow corner are not run yet.
   * - R10
     - The timing budget gave the strobe terms 0.08 UI and left crosstalk out of the width.
     - medium
     - Design targets of 15 ps per delay step, 8 ps receiver duty error, 8 ps rise and fall difference,
       10 ps serializer even and odd difference.
     - Block benches print these figures. The timing margin rows are not built yet (model).
   * - R11
     - The Vref step was 12.0 mV at fast, exactly its budget.
     - low
     - The ladder spans 0.58 to 0.92 VDDQ, 10.2 mV a step at fast.
     - ``benches/vref_dac.sp`` prints every level and the largest step. The model bench print is not built yet.
   * - R12
     - The planted layout fault moved the impedance by only 3 to 5%, inside the window.
     - medium
     - LVS in the output stage's own configuration catches it, and the example fault moves the impedance row.
     - Not built yet (layout).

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
     - The output stage is extracted with resistance and capacitance, straps included, for the impedance
       and return-loss rows, and the calibration error table gets a metal term.
     - Not built yet (layout). The rule stands in ``signoff/pending`` under ``review_metal_resistance``.
   * - S2
     - No row depends on the real ZQ comparators or reference ladder, so a comparator tripping 20 mV low,
       or one with swapped inputs, passes every row.
     - high
     - Calibration runs on the transistor comparators and ladder at each corner.
     - The lane testbench finds its codes with the transistor comparators and ladder at its corner and
       prints every step. No row of the configuration checks the landed impedance yet, so a comparator
       with swapped inputs (which would land the pull-up at code 0) fails nothing today. The impedance
       rows, calibrated with the trip voltages measured per corner and mismatch sample, are not built
       yet (``review_zq_trips_in_model``).
   * - S3
     - After a write the receiver's own strobe has clocked the divider, and between directions the
       terminated DQS lines sit at zero differential, so read data arrives with a divider in any phase.
     - high
     - The logic holds the divide-by-4 and FIFO write side in reset whenever the far end is not driving
       DQS, and releases them in each receive preamble.
     - The strobe receiver has an enable (``rx_en``) that cuts its bias and holds its output low, so a
       writing slice's own strobe no longer clocks its divider. The disabled output and current are
       measured by the receiver testbench at each corner (Strobe receiver: enable). The reset rule and
       the read-write-read case need the logic, which is not built yet, and stand in
       ``signoff/pending`` under ``review_turnaround_alignment``.
   * - S4
     - A stored bit slip restored after a channel switch can be 2 bits off when the reset release lands
       near a strobe edge.
     - medium
     - ``rx_reset`` is released while the far end holds DQS at a driven static level, or the slip search
       repeats after every channel switch.
     - Not built yet (logic). Listed under ``review_slip_after_channel_switch``.
