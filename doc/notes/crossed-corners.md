# Crossed corners

The locked corners pair slow transistors with a hot die, a low supply and high resistors, and fast
transistors with a cold die, a high supply and low resistors. A block can still fail where the
extremes are paired the other way, so each block's shortest testbench was also run at the crossings
below. They stay inside the specification's ranges (1.71 V to 1.89 V, -40 C to 125 C). The runs are
made outside CI, and the locked corners are unchanged.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot_low_supply | ff | 1.71 | 125 | low |
| slow_low_rc_cold | ss | 1.71 | -40 | low |
| slow_low_rc_hot | ss | 1.71 | 125 | low |
| fast_high_rc_cold | ff | 1.89 | -40 | high |
| fast_high_rc_hot | ff | 1.89 | 125 | high |
| sf_hot | sf | 1.71 | 125 | nominal |
| fs_hot | fs | 1.71 | 125 | nominal |
| sf_cold | sf | 1.89 | -40 | nominal |
| fs_cold | fs | 1.89 | -40 | nominal |

The skewed processes are run only for the blocks whose duty or balance depends on the ratio of NMOS to
PMOS strength: the serializer, predriver, output stage, ZQ comparator, strobe receiver, strobe delay,
slicer and deserializer. The replicas, the reference ladder and the Vref DAC are run at the first six
crossings.

## Running the crossings

`make crossed` runs every block at its crossings, one bench at a time on one core. A full run takes
about 140 CPU minutes, most of it in the deserializer (about 7 minutes a crossing) and the strobe
delay (about 5 minutes). You can run a part of it, or read the logs again, with the script itself:

| Command | What it does |
|---|---|
| `.venv/bin/python char/crossed.py run` | every block at its crossings |
| `.venv/bin/python char/crossed.py run --block slicer --crossing slow_cold` | one block at one crossing |
| `.venv/bin/python char/crossed.py run --keep` | skips the runs that already have a log |
| `.venv/bin/python char/crossed.py run --named` | adds the typical, slow and fast corners, read from the limits file |
| `.venv/bin/python char/crossed.py table` | reads the logs again and writes `build/crossed/table.md` and `build/crossed/matrix.md` |
| `.venv/bin/python char/crossed.py run --tree build/crossed/trees/NAME` | runs the `spice/` and `benches/` of that folder, into `build/crossed/tree/NAME` |

To run the blocks of another commit, you unpack them first with
`git archive COMMIT spice benches | tar -x -C build/crossed/trees/NAME`.

The script writes its own configuration of kind models to `build/crossed/crossed.toml`, with one
corner for each crossing and a bench for each block. It includes no locked file. Each run is a
`signoff sim` of that configuration at one crossing, in its own folder `build/crossed/CROSSING/BENCH`,
and every bench deck sets `num_threads=1`. The log that is read is `spec/BENCH/CROSSING/run.log`
inside that folder.

A run gives figures only when its log holds no error line, and every budget figure is printed once as
a finite number. Note that a failed `meas` in ngspice prints an error line, so a bench with one failed
measure gives no figures at all. For the strobe delay, the script also reads the delay printed for
each code (the mean of both edges in the bench of this branch, the rising edge in the rebuilt one), so
a sweep that stops still shows how far it got. For the strobe receiver, it takes the two 100 mV cases
on their own besides the bench's worst over all four cases. The script exits non-zero when a run
fails, and a missed budget is only marked in the table.

## Budgets

Each block is held to its budget in the block table of the Cedova architecture (section Blocks). The
runs carry no mismatch, so an offset printed here is the systematic part only, and no sigma budget is
judged.

| Block | Bench | Budget figures |
|---|---|---|
| serializer | `benches/serializer.sp` | no bit errors, even and odd widths within 10 ps |
| predriver | `benches/predriver.sp` | pad edge 20-80% at most 80 ps, overlap at most 20 ps |
| output_stage | `benches/output_stage_impedance.sp` | code 18 within the reach of the code range (29.25 to 60.75 ohm), nearest code within half a step (1.6%), switch share of a leg at most 10% |
| zq_pullup_replica, zq_pulldown_replica | `benches/zq_replica_tracking.sp` | tracking within 0.5% |
| zq_reference | `benches/zq_reference.sp` | tap error at most 1 mV |
| zq_comparator | `benches/zq_comparator.sp` | systematic offset at most 1 mV, decision within 2 word clocks (20 ns) |
| strobe_receiver | `benches/strobe_receiver.sp` | rise and fall delays within 8 ps |
| strobe_delay | `benches/strobe_delay.sp` | range at least 1.1 ns, every step at most 15 ps, monotonic, the two receivers' rising edges within 8 ps of half a period where the bench prints it |
| vref_dac | `benches/vref_dac.sp` | step at most 10.5 mV, kickback at most 5 mV, a one-code step within half a step in 100 ns where the bench prints it |
| slicer | `benches/slicer.sp` | resolves 5 mV within 500 ps, aperture at most 30 ps, systematic offset at most 4 mV |
| deserializer | `benches/deserializer.sp` | no bit errors, setup margin at least 100 ps, both at the output word (`setup_margin_ps`) and from the slicers to the first flip-flops (`capture_setup_ps`) |

## Results

Every figure below is from the schematic with its `cwire_*` estimates, made by `char/crossed.py run`
on the blocks and benches of commit 98e2af9, one run for each block and crossing in
`build/crossed/CROSSING/BENCH`. An asterisk marks a missed budget, and "failed" a run whose log held
an error line.

| Block | Figure | Budget | slow_cold | fast_hot_low_supply | slow_low_rc_cold | slow_low_rc_hot | fast_high_rc_cold | fast_high_rc_hot | sf_hot | fs_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| serializer | bit_errors | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| serializer | width_difference_ps | -10 to 10 | 1.28 | 1.01 | 1.28 | 1.64 | 0.55 | 0.78 | 1.17 | 1.42 | 0.6787 | 0.7212 |
| predriver | pad_edge_rise_ps | <= 80 | 69.96 | 58.29 | 64.72 | 74.97 | 59.87 | 63.25 | 66.44 | 68.98 | 57.19 | 57.61 |
| predriver | pad_edge_fall_ps | <= 80 | 72.73 | 66.6 | 62.35 | 69.06 | 70.61 | 77.89 | 74.64 | 71.83 | 67.71 | 64.74 |
| predriver | overlap_ps | <= 20 | 13.06 | 1.041 | 13 | 4.775 | 24.35 * | 7.578 | 5.496 | 2.69 | 21 * | 14.51 |
| output_stage | pullup_ohm | 29.25 to 60.75 | 49.94 | 41.03 | 38.72 | 41.43 | 49.28 | 53 | 47.76 | 47.25 | 44.14 | 43.56 |
| output_stage | pulldown_ohm | 29.25 to 60.75 | 49.11 | 42.57 | 37.88 | 42.45 | 48.37 | 54.44 | 48.19 | 48.6 | 43.11 | 43.32 |
| output_stage | pullup_best_error_pct | <= 1.6 | 0.5096 | 0.5452 | 0.7432 | 0.4327 | 0.816 | 0.7913 | 0.1171 | 0.8073 | 0.1862 | 1.001 |
| output_stage | pulldown_best_error_pct | <= 1.6 | 0.7305 | 0.9022 | 1.002 | 0.6149 | 0.7884 | 0.1198 | 0.7828 | 0.3023 | 0.02671 | 0.4601 |
| output_stage | pullup_switch_share_pct | <= 10 | 8.335 | 8.499 | 10.93 * | 10.34 * | 6.095 | 5.955 | 8.62 | 7.658 | 8.238 | 6.999 |
| output_stage | pulldown_switch_share_pct | <= 10 | 6.778 | 11.79 * | 8.94 | 12.49 * | 4.315 | 8.405 | 9.435 | 10.21 * | 6.043 | 6.498 |
| zq_replicas | pullup_tracking_pct | -0.5 to 0.5 | 0.007216 | 0.003506 | 0.009771 | 0.00613 | 0.004053 | 0.003114 |  |  |  |  |
| zq_replicas | pulldown_tracking_pct | -0.5 to 0.5 | 0.09116 | 0.404 | 0.1642 | 0.2467 | 0.04629 | 0.3597 |  |  |  |  |
| zq_reference | tap_error_mv | -1 to 1 | 0.5731 | 0.5832 | 0.6131 | 0.5446 | 0.586 | 0.5479 |  |  |  |  |
| zq_comparator | offset_mv | -1 to 1 | 0.0704 | 0.134 | 0.0905 | 0.1505 | 0.0295 | 0.0494 | 0.1217 | 0.1104 | 0.0495 | 0.0495 |
| zq_comparator | offset_pd_mv | -1 to 1 | 0.0704 | 0.134 | 0.0905 | 0.1505 | 0.0295 | 0.0494 | 0.1217 | 0.1104 | 0.0495 | 0.0495 |
| zq_comparator | decision_ns | <= 20 | 11.48 | 6.556 | 9.885 | 7.026 | 7.854 | 8.379 | 7.849 | 7.632 | 7.17 | 7.473 |
| strobe_receiver | measure_failures | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_receiver | duty_error_ps | -8 to 8 | 22.39 * | 11.48 * | 17.19 * | 4.925 | 11.94 * | 34.7 * | 10.92 * | 6.66 | 4.452 | 9.983 * |
| strobe_receiver | duty_error_ps at 100 mV | -8 to 8 | 10.61 * | 11.48 * | 17.19 * | 4.925 | 11.94 * | 34.71 * | 10.92 * | 6.66 | 1.113 | 1.821 |
| strobe_delay | run |  | failed |  | failed | failed |  |  |  | failed |  |  |
| strobe_delay | codes reached |  | 191 of 256 | 256 of 256 | 193 of 256 | 98 of 256 | 256 of 256 | 256 of 256 | 256 of 256 | 180 of 256 | 256 of 256 | 256 of 256 |
| strobe_delay | range_ps of printed delays | >= 1100 | 2811 | 2577 | 2838 | 1415 | 2168 | 2298 | 2952 | 2424 | 2542 | 2656 |
| strobe_delay | max_step_ps of printed delays | <= 15 | 90.35 (code 128) | 57.6 (code 81) | -145.8 (code 169) | 227.8 (code 90) | 54.09 (code 64) | 51.6 (code 218) | 64.87 (code 57) | 144.8 (code 177) | 69.24 (code 64) | 77.14 (code 24) |
| strobe_delay | falling steps of printed delays | 0 | 16 | 18 | 10 | 12 | 9 | 17 | 17 | 23 | 13 | 18 |
| strobe_delay | measure_failures | <= 0 |  | 0 |  |  | 0 | 0 | 0 |  | 0 | 0 |
| strobe_delay | range_ps | >= 1100 |  | 2577 |  |  | 2168 | 2298 | 2952 |  | 2542 | 2656 |
| strobe_delay | max_step_ps | <= 15 |  | 109 * |  |  | 64.1 * | 89 * | 120.9 * |  | 102.4 * | 139.6 * |
| strobe_delay | monotonic | >= 1 |  | 0 * |  |  | 0 * | 0 * | 0 * |  | 0 * | 0 * |
| vref_dac | max_step_mv | <= 10.5 | 9.2 | 9.2 | 9.2 | 9.2 | 10.17 | 10.17 |  |  |  |  |
| vref_dac | kickback_mv | <= 5 | 2.54 | 2.95 | 3.21 | 2.95 | 3.35 | 2.71 |  |  |  |  |
| slicer | resolve_ps_5mv | <= 500 | 386.2 | 287 | 386.2 | 388.4 | 232.9 | 251.6 | 320.6 | 346.3 | 271.2 | 267.5 |
| slicer | aperture_ps | <= 30 | 25.63 | 24.66 | 25.63 | 29.3 | 19.53 | 23.19 | 24.54 | 28.69 | 20.51 | 22.46 |
| slicer | offset_mv | -4 to 4 | 0.0004578 | -0.0004578 | 0.0004578 | -0.0004578 | 0.0004578 | -0.0004578 | 0.0004578 | 0.0004578 | 0.0004578 | 0.0004578 |
| deserializer | bit_errors | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  |
| deserializer | setup_margin_ps | >= 100 | 3183 | 3114 | 3183 | 3126 | 3133 | 3114 | 3106 |  |  |  |
| deserializer | capture_setup_ps | >= 100 | 340.2 | 402.1 | 340.2 | 318 | 454.2 | 432.2 | 382.1 |  |  |  |
| deserializer | run |  |  |  |  |  |  |  |  | not run | not run | not run |

The serializer, the replicas, the reference ladder, the ZQ comparator, the Vref DAC, the slicer and
the deserializer meet every budget that their benches print at every crossing that was run. The strobe
delay, the strobe receiver, the output stage's switch share and the predriver's overlap miss theirs at
some crossings, as described below.

## Failures and their causes

### Strobe delay

The delay line of this branch misses its step and monotonic budgets at every crossing, as it does at
the locked corners. The largest step of the printed delay lies between 52 ps and 228 ps, and 9 to 23
steps fall. The large steps lie at the coarse boundaries (every 8 codes) or one or two codes after
them, where the fine stage, which covers only part of a tap, hands over to the next tap.

With slow PMOS the output stops during the sweep, and the bench's measures then fail:

| Crossing | Codes reached of 256 |
|---|---|
| slow_low_rc_hot (ss, 125 C) | 98 |
| fs_hot (slow PMOS, 125 C) | 180 |
| slow_cold (ss, -40 C) | 191 |
| slow_low_rc_cold (ss, -40 C) | 193 |

The stall follows the PMOS and the temperature, not the resistors, and it matches the cause in Strobe
delay stalls at the slow corner (the select's PMOS passes the top of each rising edge, so the high
pulse shrinks with each fine load until it no longer crosses half the supply). The range is met
wherever the sweep runs through, with 2168 ps at the least (fast_high_rc_cold).

The rebuilt line (balanced taps, each with its own inverter into the select tree, and a register
written from its own selected edge) no longer stalls at the crossings where it was run. Its results
are under Blocks of newer commits.

### Strobe receiver

The receiver's rise and fall delays differ by more than 8 ps at 7 of the 10 crossings. At 100 mV the
worst is 34.7 ps at fast_high_rc_hot (ff, 1.89 V, 125 C, high resistors), and it is 17.2 ps at
slow_low_rc_cold. The duty is centred at typical by the PMOS to NMOS ratio of the first output
inverter, which holds at one point only. The spread follows no single term of the crossing, and the
receiver's inner nodes were not probed in these runs, so the share of the second stage (single-ended,
with a mirror load) and of the output inverter is not known.

In the slice of this branch one receiver clocks both slicers through one delay line, so this error
moves clk_c against clk_t. The rebuilt strobe path has two receivers with swapped inputs, each used on
its rising edge only, and both copies then see the same rising differential input. Its bench prints
the spacing of the two copies' rising edges against half a strobe period, which is the receiver's
budget figure, at 200 mV (see Blocks of newer commits). At 100 mV, and over the crossings, that figure
has not been run yet.

### Output stage switch share

At code 18 the switch takes more than 10% of a leg at four crossings:

| Crossing | Pull-up (%) | Pull-down (%) |
|---|---|---|
| slow_low_rc_cold | 10.9 | 8.9 |
| slow_low_rc_hot | 10.3 | 12.5 |
| fast_hot_low_supply | 8.5 | 11.8 |
| fs_hot | 7.7 | 10.2 |

Low resistors shorten the leg while a low supply and a hot die raise the switch's resistance. The
impedance at code 18 stays inside the reach of the code range at every crossing, the nearest code is
within 1.0% of 45 ohm, and the replicas still track within 0.41%, so calibration is not at risk. The
share matters for the leg's linearity over the swing. To meet 10% at the worst crossing, the pull-down
switch must be about 1.3 times wider (9.4 um to 12.3 um, 2 fingers) and the pull-up switch about 1.15
times wider (40 um to 46 um). The predriver's load then grows by the same ratio, so its rising pad
edge (75.0 ps at slow_low_rc_hot against 80 ps) must be run again with the wider switches.

### Predriver overlap

The rising pad edge is given a small overlap on purpose, because a gap there hands the pad to the
termination and slows the edge. At a high supply and a cold die the overlap grows past 20 ps: 24.4 ps
at fast_high_rc_cold and 21.0 ps at sf_cold. Trimming the rising side about 5 ps towards a gap would
meet the budget, and the rising edge at slow_low_rc_hot (75.0 ps) must then be checked against its
budget of 80 ps.

### Close to a budget

These figures meet their budgets with little margin:

- The slicer's aperture is 29.3 ps at slow_low_rc_hot and 28.7 ps at fs_hot, against 30 ps.
- The pull-down replica tracks within 0.404% at fast_hot_low_supply, against 0.5%.
- The Vref DAC's step is 10.17 mV at 1.89 V, against 10.5 mV.
- The ZQ comparator of this branch decides 2 mV in 11.5 ns at slow_cold, against 20 ns.

## Blocks of newer commits

The rebuilt strobe delay (commit be9dd49) and the rebuilt Vref DAC, reference ladder and comparator
bench (commit 0e31d2d) were run at the crossings that time allowed, with `--tree`. Their own benches
were used, so the strobe delay prints the rising delay of each code, the Vref DAC bench prints its
settling, and the comparator bench steps to 1 mV beyond the threshold.

| Block | Figure | Budget | slow_cold | slow_low_rc_hot | fast_high_rc_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| strobe_delay | measure_failures | <= 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_delay | range_ps | >= 1100 | 2839 | 3000 | 1799 | 2543 | 2647 |
| strobe_delay | max_step_ps | <= 15 | 54.8 * | 25.2 * | 9 | 12.5 | 14.7 |
| strobe_delay | monotonic | >= 1 | 0 * | 0 * | 1 | 1 | 1 |
| strobe_delay | receiver_pair_skew_ps | -8 to 8 | 0.358 | 0.501 | 0.028 | 0.107 | 0.501 |
| strobe_delay | codes reached |  | 256 of 256 | 256 of 256 | 256 of 256 | 256 of 256 | 256 of 256 |
| strobe_delay | range_ps of printed delays | >= 1100 | 2839 | 3000 | 1799 | 2543 | 2647 |
| strobe_delay | max_step_ps of printed delays | <= 15 | 54.8 (code 216) | 25.2 (code 241) | 9 (code 137) | 12.5 (code 201) | 14.7 (code 226) |
| strobe_delay | falling steps of printed delays | 0 | 8 | 3 | 0 | 0 | 0 |

The rebuilt line runs through all 256 codes at every crossing that was run, with no runt pulse, and
its range is met. The two receivers' rising edges lie within 0.5 ps of half a strobe period (200 mV,
no mismatch). The line meets its step and monotonic budgets at sf_hot (12.5 ps), fs_hot (14.7 ps, with
no margin left) and fast_high_rc_cold (9.0 ps, with a range of 1799 ps). With slow transistors it
misses them: 25.2 ps with 3 falling steps at slow_low_rc_hot, close to the 24.5 ps that Strobe delay
line (Results) gives at the slow corner, and 54.8 ps with 8 falling steps at slow_cold.

At slow_cold the step pattern repeats every four taps. The tap delays run about 86, 90, 125 and 55 ps,
and the step into codes 24, 56, 88 and so on (every 32 codes) is about +50 ps, with the next step 21
to 25 ps back. The fine stage covers 0.57 to 0.85 of a tap there. The uneven taps come in the group of
four that one select level spans, so the likely cause is an unequal load or path in the select tree
that grows at slow and cold. The internal nodes were not probed in these runs.

| Block | Figure | Budget | slow_cold | fast_hot_low_supply | slow_low_rc_cold | slow_low_rc_hot | fast_high_rc_cold | fast_high_rc_hot |
|---|---|---|---|---|---|---|---|---|
| zq_reference | tap_error_mv | -1 to 1 | 0.5943 | 0.6055 | 0.6419 | 0.5603 | 0.6096 | 0.5639 |
| vref_dac | max_step_mv | <= 10.5 | 9.2 | 9.21 | 9.2 |  |  |  |
| vref_dac | kickback_mv | <= 5 | 2.29 | 2.6 | 2.81 |  |  |  |
| vref_dac | settle_ns | <= 100 | 120 * | 35.08 | 120 * |  |  |  |
| zq_comparator | offset_mv | -1 to 1 | 0.0705 |  | 0.0905 |  |  |  |
| zq_comparator | offset_pd_mv | -1 to 1 | 0.0705 |  | 0.0905 |  |  |  |
| zq_comparator | decision_ns | <= 20 | 14.68 |  | 12.45 |  |  |  |

The rebuilt reference ladder meets its 1 mV tap error at every crossing (systematic, 0.64 mV at the
most), and the comparator decides 1 mV within 14.7 ns at slow_cold and 12.4 ns at slow_low_rc_cold,
against 20 ns. The rebuilt Vref DAC settles a one-code step within 35 ns at fast_hot_low_supply but
not at slow_cold or slow_low_rc_cold. At slow_cold, from 80 ns to 120 ns after the step from code 0 to
code 1, vref averages 7.2 mV short of its level, against a half step of 4.6 mV, and it is still
outside that band when the run ends 120 ns after the step. The lowest taps sit about 1.0 V, where the
select PMOS devices have the least gate drive, and a cold slow PMOS has the highest threshold, so the
pass devices are nearly off. This is the likely cause and was not probed. Giving the two select
devices of the lower groups an NMOS in parallel, or wells of their own tied to their sources, would
restore the drive.

## Keeping the crossings covered

A row with `at` in the project's configuration can reach a crossing that differs from a locked corner
only in supply and temperature. The slow corner at -40 C is slow_cold, and the fast corner at 1.71 V
and 125 C is fast_hot_low_supply. The crossings of process against resistors (ss with low resistors,
ff with high resistors) and the skewed processes need corners of their own, which only the locked
limits can add, so they stay with `make crossed`.

## What was not run

- The Vref DAC bench of this branch does not measure settling, and the ZQ comparator bench of this
  branch steps to 2 mV, not the 1 mV of its budget. Both are measured by the newer benches above,
  at fewer crossings.
- No mismatch was run, so the comparator's and slicer's offset sigma and the reference ladder's
  3 sigma tap error are not judged at the crossings.
- The deserializer's bench drives its data between fixed levels of 0.9 V and 1.8 V, so at 1.71 V the
  high level is 90 mV above the supply.
- The deserializer was not run at fs_hot, sf_cold and fs_cold, for lack of time, and the blocks of
  the newer commits only at the crossings shown in their tables (a blank cell was not run).
- The lane was not run at any crossing, and the figures are from single block runs.
