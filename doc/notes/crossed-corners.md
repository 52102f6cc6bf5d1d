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

The crossings are the corners of a sign-off configuration of their own, `crossed/crossed.toml`, of
kind models. It holds the ten crossings, the shortest testbench of each block, and a `[[spec]]` row
for each budget figure that the testbench prints. The testbenches are the committed decks in
`benches/`, and every cell comes from its schematic in `spice/`. The rows of the replicas, the
reference ladder and the Vref DAC name the first six crossings only. You run the whole set with
`make crossed`, which is

```
signoff run crossed/crossed.toml --only spec
```

The configuration includes no locked limits file, so its lock check would fail on every run. Only its
spec check is run, and the verdict is therefore SIGNOFF PARTIAL at best, because `--only` leaves the
other checks out and such a run is no sign-off. A missed row that `signoff/pending` lists under
`crossed:spec:ROW` prints as open, and any other miss gives SIGNOFF FAIL. Note that sign-off refuses a
pending row under which nothing fails, so a row that a reworked block meets must leave the pending
list in the same change. The configuration lies outside `signoff/`, so CI does not run it.

Sign-off writes the table of rows, with the worst crossing of each, to
`build/signoff/crossed/spec/table.md`, and every figure at every crossing to
`build/signoff/crossed/spec/values.csv`. While you work on one block, you run its testbench at one
crossing, which prints its figures and judges its rows there:

```
signoff sim crossed/crossed.toml BENCH --corner CROSSING -j 1
```

A whole run should be 98 testbench runs, each testbench at its rows' crossings, though no whole run
has yet shown how sign-off counts them. The same 98 runs took 238 CPU minutes on commit 4f18994,
most of it in the strobe delay (9 minutes a crossing), the deserializer (7.5 minutes) and the Vref
DAC (5.6 minutes). `signoff run` runs them side by side on every core unless you give `-j N`.

The output stage is simulated from its schematic here, not from its extraction as in the slice's own
configuration. The impedance testbench reads the inner node of a leg (`xdut.xpu_f1_mid`), which the
extraction does not name, so with the layout it stops with an ngspice error. The schematic has had no
wire estimates since the stage was drawn, so the predriver's pad edges and overlap at the crossings
leave out the drawn stage's capacitance.

One receiver's rise against fall delay (`strobe_receiver.duty_error_ps`) is a stretch row, printed and
not judged. It was a budget of the earlier single-receiver strobe path, and no sampling edge depends
on a receiver's falling edge any more (see Strobe receiver below).

## Status

`signoff run crossed/crossed.toml --only spec -j 4` ran the whole configuration on commit d87ea46, with the predriver's fourth attempt and the strobe lines' flip-flop register, in 37 minutes on four cores (8076 CPU s). It met 27 of its 33 rows and ended in SIGNOFF FAIL, because the predriver's pending row had nothing failing under it any more (that row is removed). The misses, each a row of `signoff/pending`:

| Row | Worst | Where | Limit |
|---|---|---|---|
| `output_stage_pullup_switch_share` | 10.93% | slow_low_rc_cold | at most 10% |
| `output_stage_pulldown_switch_share` | 12.49% | slow_low_rc_hot | at most 10% |
| `strobe_delay_max_step` (flip-flop line) | 55.2 ps | slow_low_rc_cold | at most 15 ps |
| `strobe_delay_monotonic` (flip-flop line) | not monotonic | slow_cold and four others | every code |
| `vref_dac_settle` | 120 ns | slow_cold | at most 100 ns |
| `strobe_receiver_duty_error` (stretch, printed only) | 34.7 ps | fast_high_rc_hot | -8 to 8 ps |

The predriver met every row at every crossing: overlap at most 17.5 ps (fast_high_rc_cold) and pad edges at most 57.8 ps. The latch register of the strobe lines came after that run. `signoff sim crossed/crossed.toml strobe_delay --corner slow_cold,fast_hot_low_supply,fast_high_rc_hot -j 3` on commit 129fab8 ran its every-code bench at the three crossings where the flip-flop line had failed:

| Crossing | range (ps) | largest step (ps) | smallest step (ps) | monotonic |
|---|---|---|---|---|
| slow_cold | 2841.8 | 19.3 | 7.9 | yes |
| fast_hot_low_supply | 2255.6 | 11.5 | 0.8 | yes |
| fast_high_rc_hot | 1997.8 | 11.1 | -3.1 | no |

At fast_high_rc_hot the fine stage covers more than a tap, as it did with the flip-flop line, so the step across a coarse boundary goes back. At slow_cold the largest step is a fine step of 19.3 ps. The latch line was not run at the other seven crossings, and the step bench (`benches/strobe_delay_step.sp`) is not a row of the configuration.

Before these runs the route was checked on the blocks of that time (schematic, no mismatch) with these runs:

| Command | Figures | Rows |
|---|---|---|
| `signoff sim crossed/crossed.toml zq_reference --corner slow_cold -j 1` | tap_error_mv 0.594 | met |
| `signoff sim crossed/crossed.toml slicer --corner slow_cold -j 1` | resolve_ps_5mv 386.2, aperture_ps 25.6, offset_mv 0.00046 | met |
| `signoff sim crossed/crossed.toml output_stage_impedance --corner slow_low_rc_hot -j 1` | pullup_ohm 41.43, pulldown_ohm 42.45, best errors 0.43% and 0.61%, switch shares 10.34% and 12.49% | switch shares missed, the others met |

Each figure equals that of commit 4f18994 at the same crossing. A `signoff run --only spec` of a
copy of the configuration cut to the output stage rows at slow_low_rc_hot printed both switch share
misses as open under their pending rows. It ended in SIGNOFF FAIL, because the pending rows of the rows
that the copy left out had nothing failing under them. The whole configuration holds those rows.

## Budgets

Each block is held to its budget in the block table of the Cedova architecture (section Blocks). The
runs carry no mismatch, so an offset in the Results table is the systematic part only. The slicer's
and comparator's offsets with mismatch are given in their own section.

| Block | Bench | Budget figures |
|---|---|---|
| serializer | `benches/serializer.sp` | no bit errors, even and odd widths within 10 ps |
| predriver | `benches/predriver.sp` | pad edge 20-80% at most 80 ps, overlap at most 20 ps |
| output_stage | `benches/output_stage_impedance.sp` | code 18 within the reach of the code range (29.25 to 60.75 ohm), nearest code within half a step (1.6%), switch share of a leg at most 10% |
| zq_pullup_replica, zq_pulldown_replica | `benches/zq_replica_tracking.sp` | tracking within 0.5% |
| zq_reference | `benches/zq_reference.sp` | tap error at most 1 mV |
| zq_comparator | `benches/zq_comparator.sp` | systematic offset at most 1 mV, decision on a 1 mV step within 2 word clocks (20 ns) |
| strobe_receiver | `benches/strobe_receiver.sp` | switches at 100 mV; one receiver's rise and fall delays within 8 ps is the stretch row above |
| strobe_delay | `benches/strobe_delay.sp` | range at least 1.1 ns, every rising-edge step at most 15 ps, monotonic, the two strobe receivers' rising edges within 8 ps of half a period |
| vref_dac | `benches/vref_dac.sp` | step at most 10.5 mV, kickback at most 5 mV, a one-code step within half a step in 100 ns |
| slicer | `benches/slicer.sp` | resolves 5 mV within 500 ps, aperture at most 30 ps, systematic offset at most 4 mV |
| deserializer | `benches/deserializer.sp` | no bit errors, setup margin at least 100 ps, both at the output word (`setup_margin_ps`) and from the slicers to the first flip-flops (`capture_setup_ps`) |

## Results

The figures below come from the schematic with its `cwire_*` estimates and no mismatch. They were
made on the `spice/` and `benches/` of commit 4f18994, one `signoff sim` for each block and crossing
of a configuration that the script `char/crossed.py` generated, with three invocations at once. That
script read the figures from sign-off's logs and judged them itself, and it has since been removed.
An asterisk marks a missed budget, and a blank cell a crossing that the block is not meant for. The
rows "falling steps of printed delays" and "duty_error_ps at 100 mV" were read by the script from
the per-code and per-case lines of the logs. The testbenches do not print them as figures, so sign-off's
table does not give them.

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
| zq_reference | tap_error_mv | -1 to 1 | 0.5943 | 0.6055 | 0.6419 | 0.5603 | 0.6096 | 0.5639 |  |  |  |  |
| zq_comparator | offset_mv | -1 to 1 | 0.0705 | 0.1349 | 0.0905 | 0.1506 | 0.0296 | 0.0494 | 0.1215 | 0.1104 | 0.0495 | 0.0495 |
| zq_comparator | offset_pd_mv | -1 to 1 | 0.0705 | 0.1349 | 0.0905 | 0.1506 | 0.0296 | 0.0494 | 0.1215 | 0.1104 | 0.0495 | 0.0495 |
| zq_comparator | decision_ns | <= 20 | 14.68 | 9.17 | 12.45 | 9.511 | 11.6 | 12.31 | 11.13 | 10.54 | 10.45 | 10.46 |
| strobe_receiver | measure_failures | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_receiver | duty_error_ps | -8 to 8 | 22.39 * | 11.48 * | 17.19 * | 4.925 | 11.94 * | 34.7 * | 10.92 * | 6.66 | 4.452 | 9.983 * |
| strobe_receiver | duty_error_ps at 100 mV | -8 to 8 | 10.61 * | 11.48 * | 17.19 * | 4.925 | 11.94 * | 34.71 * | 10.92 * | 6.66 | 1.113 | 1.821 |
| strobe_delay | measure_failures | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_delay | range_ps | >= 1100 | 2839 | 2252 | 2840 | 3000 | 1799 | 1996 | 2543 | 2647 | 2072 | 2023 |
| strobe_delay | max_step_ps | <= 15 | 54.8 * | 12 | 55.2 * | 25.2 * | 9 | 10.8 | 12.5 | 14.7 | 11 | 10.3 |
| strobe_delay | monotonic | >= 1 | 0 * | 0 * | 0 * | 0 * | 1 | 0 * | 1 | 1 | 1 | 1 |
| strobe_delay | receiver_pair_skew_ps | -8 to 8 | 0.358 | 0.382 | 0.702 | 0.501 | 0.028 | 0.05 | 0.107 | 0.501 | 0.334 | 0.038 |
| strobe_delay | falling steps of printed delays | 0 | 8 | 1 | 8 | 3 | 0 | 31 | 0 | 0 | 0 | 0 |
| vref_dac | max_step_mv | <= 10.5 | 9.2 | 9.21 | 9.2 | 9.2 | 10.17 | 10.18 |  |  |  |  |
| vref_dac | kickback_mv | <= 5 | 2.29 | 2.6 | 2.81 | 2.48 | 3.11 | 2.49 |  |  |  |  |
| vref_dac | settle_ns | <= 100 | 120 * | 35.08 | 120 * | 37.62 | 72.55 | 52.57 |  |  |  |  |
| slicer | resolve_ps_5mv | <= 500 | 386.2 | 287 | 386.2 | 388.4 | 232.9 | 251.6 | 320.6 | 346.3 | 271.2 | 267.5 |
| slicer | aperture_ps | <= 30 | 25.63 | 24.66 | 25.63 | 29.3 | 19.53 | 23.19 | 24.54 | 28.69 | 20.51 | 22.46 |
| slicer | offset_mv | -4 to 4 | 0.0004578 | -0.0004578 | 0.0004578 | -0.0004578 | 0.0004578 | -0.0004578 | 0.0004578 | 0.0004578 | 0.0004578 | 0.0004578 |
| deserializer | bit_errors | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| deserializer | setup_margin_ps | >= 100 | 3183 | 3114 | 3183 | 3132 | 3133 | 3114 | 3106 | 3125 | 3135 | 3152 |
| deserializer | capture_setup_ps | >= 100 | 340.2 | 402.1 | 340.2 | 317.9 | 454.2 | 432.2 | 382.1 | 346.5 | 426 | 422 |

Every strobe delay sweep ran through all 256 codes, so the range and steps above are those of the
whole line. The falling steps row counts the negative steps between adjacent codes. A Vref DAC
`settle_ns` of 120 means that vref was still outside the band when the run ended, 120 ns after the
step.

The serializer, the predriver's pad edges, the output stage's impedance and nearest code, the
replicas, the reference ladder, the ZQ comparator, the slicer and the deserializer meet every budget
that their benches print at every crossing. The strobe delay's step and monotonic budgets, the Vref
DAC's settling, the output stage's switch share and the predriver's overlap are missed at some
crossings, as described below. The strobe receiver rows compare one receiver's rise and fall delays,
which no sampling edge depends on any more, and the receiver's own budget is met.

Compared with the earlier run of these benches, the strobe delay line no longer stalls at slow
transistors (it stopped after 98 to 193 codes at ss and at fs_hot), it now meets its step and
monotonic budgets at five crossings instead of none, and the ZQ comparator is judged on a 1 mV step
instead of 2 mV. The serializer, predriver, output stage, replicas, strobe receiver and slicer give the
same figures as before. The deserializer's margins moved by a few ps at most with the rebuilt Vref DAC
that its bench includes.

## Failures and their causes

The probe runs named below are short ngspice decks made from each bench's own run at that crossing
(the same models, cells and stimulus, with internal nodes saved or the code set directly). They are
not kept in the repository.

### Strobe delay

| Crossing | Largest step (ps) | Falling steps | Smallest step (ps) |
|---|---|---|---|
| slow_cold (ss, 1.71 V, -40 C) | 54.8 | 8 | -24.7 |
| slow_low_rc_cold (ss, 1.71 V, -40 C) | 55.2 | 8 | -25.3 |
| slow_low_rc_hot (ss, 1.71 V, 125 C) | 25.2 | 3 | -1.9 |
| fast_hot_low_supply (ff, 1.71 V, 125 C) | 12.0 | 1 | -0.1 |
| fast_high_rc_hot (ff, 1.89 V, 125 C) | 10.8 | 31 | -3.4 |

Two causes add up here.

With slow transistors the code register reaches the first select level one strobe period late, the
cause given in Strobe delay: register writes a period late at slow. At both cold ss crossings the
largest steps come at every fourth coarse boundary (codes 24, 56, 88 and so on), where the first
select level's g0 falls. The boundary step reads about +50 ps and the next step about -22 ps, so one
edge comes out about 35 ps late. A probe deck at slow_cold stepped the code from 23 to 24 on a running
strobe. The register drove g0 low 290 ps after out rose and g0b high 113 ps after that, while the next
sampling edge (falling at the leaves) passed the first level. That edge needs the new path's NMOS,
which opens only when g0b rises, so it left the first level about 50 ps late and reached out 34 ps
later than code 24's own delay. With the register held open and the code set directly, the steps over
codes 22 to 25 at slow_cold are 10.7, 15.9 and 10.3 ps, with no fall. At slow_low_rc_hot the same
write timing gives the -1.9 ps and 25.2 ps steps, and the static steps at codes 238 to 241 are 12.5,
8.3 and 12.5 ps.

The second cause is the fine stage's share of a tap, which rises with temperature. Taken from the
sweeps, the seven fine loads cover 0.83 to 0.91 of a tap at sf_cold, 0.87 to 0.93 at
fast_high_rc_cold, 0.94 to 1.00 at fast_hot_low_supply and 1.00 to 1.06 at fast_high_rc_hot, against
0.85 to 0.95 in the architecture. With the register held open, the steps over codes 158 to 161 at
fast_high_rc_hot are 9.4, -1.9 and 9.1 ps, so every coarse boundary there steps back (by 0.2 to 3.4 ps
in the sweep). Over codes 222 to 225 at fast_hot_low_supply they are 9.9, 1.6 and 9.7 ps, and in the
sweep the first edge after the write comes about 2 ps early, which takes the boundary step to -0.1 ps.
At slow_cold the share is about 0.82, and the boundary step of 15.9 ps misses 15 ps even without the
register's late write. The loads are PMOS gates whose channel forms over the lower part of the swing,
and a hot die's lower threshold widens that part. The loads' length scales the share at every crossing
alike, so it cannot bring a spread of 0.82 to 1.06 inside 0.85 to 0.95.

Neither fix is within reach of a small change. The register must reach the select within about half
a period of the sampling edge at ss, which needs a faster register and select or an update of each
level from the edge as it passes. The fine stage needs loads whose share of a tap holds over
temperature, which means another kind of load, run again at every corner.

The bench's `high_max_ps` reads 1161 ps at fast_high_rc_hot. The waveform shows that this is the last
pulse of the sweep, where the test counter wraps from code 255 to 0, a jump that the line is never
given outside reset. Before the wrap the high times lie between 588 and 672 ps and the low times
between 576 and 661 ps. The 1084 ps at sf_cold and 1106 ps at fs_cold are likely the same pulse, but
their waveforms were not read.

### Vref DAC settling

At slow_cold and slow_low_rc_cold a step from code 0 to code 1 does not come within half a step
(4.6 mV) in the run: 80 to 120 ns after the step vref averages 7.2 mV and 6.7 mV short of its level.
The steps from 31 to 32 and back settle within 17 ns there, and every step settles within 73 ns at
the other crossings. Three probe runs at slow_cold give the cause:

| Probe at slow_cold | Result |
|---|---|
| step from code 0 to 1 with both slicer clocks stopped | 8.7, 8.3 and 7.0 mV short 20, 40 and 100 ns after the step |
| code 1 held, both slicers clocked for 200 ns | vref 0.2 mV below its dc level |
| code 1, 1 uA drawn from vref (dc) | vref falls from 1.002 V to 0.429 V |

The slicers' kickback is therefore not the cause. At code 1 vref sits at 1.0 V, so the two 16 um
select PMOS devices have 1.0 V of gate drive with their wells 0.7 V above their sources, and at ss
and -40 C they barely conduct. A fix is within reach but was not tried here. An NMOS in
parallel with each select device of the lower groups, or low-threshold PMOS devices there, would
restore the drive, and the Vref DAC bench, with its kickback, would then have to be run again at every
corner and crossing. Only the step from code 0 was run at the low end, so how far up the codes the
slow settling reaches is not known.

### Strobe receiver

In the strobe path of this commit each of the two receivers is used on its rising edge only, with
its inputs swapped, and the receiver's budget is the spacing of the two rising edges. The strobe
delay bench prints it at 200 mV: 0.03 to 0.70 ps from half a period at every crossing, against 8 ps.
A deck with the two receivers alone, at 100 mV and common modes of 1.3 V and 1.5 V, each copy loaded
by a first tap, gave spacings below 0.001 ps at every crossing. Without mismatch the two copies see
mirror images of one input, so only mismatch and the pads' own duty can move them apart.

One receiver's rise and fall delays still differ by up to 34.7 ps at 100 mV (fast_high_rc_hot). A
probe of its inner nodes shows that the second stage, single-ended with a mirror load, sets most of
it. At fast_high_rc_hot its output swings from 0.31 V to 1.80 V, so its midpoint sits 0.11 V above
half the supply, and it crosses half the supply 114 ps after a rising input but 150 ps after a falling
one. At slow_cold it swings almost from rail to rail, and the mirror's PMOS makes its rising edge 23 ps
slower than its falling edge. This difference now moves only the falling edges, and with them the
delayed strobe's high time.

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
share matters for the leg's linearity over the swing. The fix, wider switches with the replicas and
the predriver's groups changed with them, is described in Output stage: switch share at ss, 125 C,
low resistors.

### Predriver overlap

At a high supply and a cold die the overlap at the rising pad edge grows past 20 ps: 24.4 ps at
fast_high_rc_cold and 21.0 ps at sf_cold. It is the same miss as at the locked fast corner. Delaying
the pull-up's on edge would open a gap at slow and push the rising pad edge past 80 ps, so the two
paths must be made to track over corners (Predriver: break before make and matched pad delays).

### Close to a budget

These figures meet their budgets with little margin:

- The strobe delay steps 14.7 ps at fs_hot, against 15 ps.
- The slicer's aperture is 29.3 ps at slow_low_rc_hot and 28.7 ps at fs_hot, against 30 ps.
- The pull-down replica tracks within 0.404% at fast_hot_low_supply, against 0.5%.
- The Vref DAC's step is 10.18 mV at 1.89 V, against 10.5 mV, and a step from code 0 settles in
  72.5 ns at fast_high_rc_cold, against 100 ns.
- The predriver's falling pad edge is 77.9 ps at fast_high_rc_hot and its rising edge 75.0 ps at
  slow_low_rc_hot, against 80 ps.
- The ZQ comparator decides 1 mV in 14.7 ns at slow_cold, against 20 ns.

## Comparator decision and offsets with mismatch

The ZQ comparator decides a 1 mV step within 20 ns at every corner and crossing. Its slowest decision
is 14.7 ns at slow_cold (table above), and the earlier script's run of the comparator at the locked corners
on the same commit gave 10.6 ns at typical, 12.6 ns at slow and 8.6 ns at fast. The falling decision is
the slower one at every corner.

The slicer and comparator benches were also run with the kit's mismatch models, eight fixed seeds
(samples 1 to 8) at two crossings, by `signoff sim build/crossed/crossed.toml BENCH --corner CROSSING
--samples 8 -j 1` on the configuration that the earlier script generated there. Each sample's offset is measured from its own trip point.

| Bench | Crossing | Offset mean (mV) | Offset sigma (mV) | Largest offset (mV) | Budget (sigma) |
|---|---|---|---|---|---|
| slicer | slow_cold | -4.18 | 4.14 | -8.85 | 4 mV |
| slicer | fast_hot_low_supply | -4.73 | 5.91 | -11.50 | 4 mV |
| zq_comparator | slow_cold | 0.30 | 0.74 | 1.79 | 1 mV |
| zq_comparator | fast_hot_low_supply | 0.46 | 0.88 | 2.19 | 1 mV |

The slicer misses its sigma budget at both crossings, as it does at typical (Slicer: offset with
mismatch above budget). Its aperture stays within 24.5 to 25.6 ps and its 5 mV resolve time within 282
to 393 ps over the samples. The comparator's sigma is under its budget, and each sample decides 1 mV
from its own trip point in 13.9 to 15.4 ns at slow_cold and 9.1 to 9.3 ns at fast_hot_low_supply. Note
that eight samples fix a sigma only to about a quarter of its value, so the comparator's 0.88 mV does
not show that 1 mV is held.

## The lane at two crossings

The whole lane was run at the two crossings that differ from a locked corner only in supply and
temperature, with `signoff sim signoff/cedova.toml lane --corner slow --at temp=-40` and
`signoff sim signoff/cedova.toml lane --corner fast --at vdd=1.71 --at temp=125`, on commit
e7d3c8e, whose blocks are those of 4f18994. Each run measured the model's block decks at the
crossing, let the logic train on the model in Icarus and then ran the transistor lane (schematic,
`cwire_*` estimates) at the codes and bit slip that the logic found, with 128 PRBS7 bits.

| Figure | slow_cold | fast_hot_low_supply | Limit |
|---|---|---|---|
| codes pu / pd, vref, dqs t / c, bit slip | 23 / 23, 34, 84 / 84, 15 | 13 / 15, 35, 77 / 77, 0 | |
| bit errors / bits | 0 / 128 | 0 / 128 | 0 errors |
| eye height at the strobe instants (mV) | 202.7 | 216.8 | at least 200 |
| eye width (UI) | 0.496 | 0.589 | |
| energy (pJ/bit) | 17.80 | 18.00 | at most 40 |
| model height / width error (%) | 15.1 / 19.4 | 6.4 / 0.3 | at most 20 |
| reader Vref, largest departure from the DAC level (mV) | 2.3 | 3.8 | |
| lane bench CPU time (s) | 1819.5 | 1803.1 | |

Both lanes read every bit right and meet every row that the lane bench judges. At slow_cold the eye
height is only 2.7 mV above its limit and the model's width error 0.6 points below its limit, so
this crossing sets the lane's margins.

### The present design at fast_hot_low_supply

The lane over both channels was run again at fast_hot_low_supply on commit 0490124, with the drawn
output stage, the latch register and the model's transmit timing, and the model alone on commit
48c95af. Over the long channel it reads 0 errors in 128 bits, an eye height of 229.8 mV, a width of
0.573 UI and signed model errors of 0.31% and 6.70%, and over the short one 0 errors, 545.7 mV,
0.901 UI, 2.74% and 3.37%. The model's margin is 0.443 UI over the long channel and 0.815 UI over
the short one (centred eye widths). At slow_cold the model's strobe run fails its schedule check, so
neither the model nor the lane runs there on the present design (Model: strobe run schedule at ss
and -40 C).

## Keeping the crossings covered

A row with `at` in the project's configuration can reach a crossing that differs from a locked corner
only in supply and temperature. The slow corner at -40 C is slow_cold, and the fast corner at 1.71 V
and 125 C is fast_hot_low_supply. The crossings of process against resistors (ss with low resistors,
ff with high resistors) and the skewed processes need corners of their own, which only the locked
limits can add, so they stay with `make crossed`.

## What was not run

- The configuration `crossed/crossed.toml` was run as a whole on commit d87ea46, before the latch
  register of the strobe lines. The latch line was run only at three crossings (Status).
- The lane was run only at slow_cold and fast_hot_low_supply. The other figures come from single
  blocks' benches.
- Mismatch was run only for the slicer's and comparator's offsets, with eight samples at slow_cold and
  fast_hot_low_supply. The reference ladder's 3 sigma tap error and the spacing of the two strobe
  receivers under mismatch are not judged at the crossings.
- The strobe delay's step bench (`benches/strobe_delay_step.sp`), which counts lost and runt pulses
  over code steps up and down at many phases, was not run at the crossings. The every-code sweep
  steps up only.
- The Vref DAC bench steps only from code 0 to 1, 31 to 32 and 32 to 31.
- The deserializer's bench takes its clocks from ideal pulses with a fixed high time through 100 ohm,
  not from the strobe delay line, and drives its data between fixed levels of 0.9 V and 1.8 V, so at
  1.71 V the high level is 90 mV above the supply.
- The locked corners were run with the script for this commit for the ZQ comparator only. The other
  blocks' figures there are in their design notes.
