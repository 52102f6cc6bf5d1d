# Deserializer: strobe high times from the delay line

With the latch register of the strobe delay line, which holds while the strobe runs, the line's high time stays close to half a period. The every-code sweep of `benches/strobe_delay.sp` (figures `high_min_ps` and `high_max_ps`, `signoff sim signoff/cedova.toml strobe_delay` at each corner on the schematic) gives these ranges for clk_t.

| Corner | Shortest high time (ps) | Longest high time (ps) |
|---|---|---|
| typical | 639.2 | 652.0 |
| slow | 620.0 | 632.9 |
| fast | 644.0 | 653.1 |

The earlier line wrote its flip-flop register while a falling edge was in the select tree, which moved the high time with the code. The same sweep, in the clean-clone run of commit 4f18994, gave 577.2 to 865.2 ps at typical, 561.8 to 643.1 ps at slow and 401.5 to 672.8 ps at fast, and the runs and fix below were made for those widths. The sweep changes the code every four periods, so these are the widths of the periods around a code load. The runs below hold each width on every period, which bounds the case.

Only rising edges sample. The slicers each use their own line, but the deserializer's even chain, its divide-by-4 and its reset synchroniser clock their flip-flops from clk_c and take clk_t as the complement. With rising edges 625 ps apart and a high time H on both lines, the two clocks are both high for H - 625 ps after each rising edge when H is longer than 625 ps, and both low for 625 - H ps before each rising edge when it is shorter. The odd chain and the word register take their complement from their own clock gates, so they do not see this.

## Figures that depend on the high time

| Block | Figure | How the high time enters |
|---|---|---|
| slicer | precharge of xn, xp, dp and dn | the StrongARM resets while its clock is low, for 1250 ps - H |
| slicer | `resolve_ps_5mv`, aperture, offset | a decision follows an opposite one, so a short reset shows as memory |
| slicer | decision held | the set-reset latch must be set before the clock falls, H after the edge, and hold until the next edge |
| deserializer | even chain and divider | their flip-flops see both clocks high or both low, as above |
| deserializer | capture clock gate | the counter changes just after clk_c rises, and the gate assumes that clk_t is low by then |
| deserializer | `capture_setup_ps` | slicer decision to the first flip-flops, moved only through the slicer's resolve time |
| deserializer | `setup_margin_ps` | output word to rx_clk, both from the divider |

## Testbenches

`benches/slicer_duty.sp` and `benches/deserializer_duty.sp` are copies of the slicer and deserializer testbenches with a `.param high_time` (625 ps, the width of the block testbenches) read at half the supply. The rising edges stay where they were, and in the deserializer testbench clk_c is a line of its own with the same high time instead of the complement of clk_t. Both keep every figure of the testbench they copy and add these.

| Figure | Testbench | Meaning |
|---|---|---|
| `precharge_shortfall_mv` | slicer | lowest of xn, xp, dp and dn below the supply as the clock starts to rise, after an opposite decision |
| `precharge_imbalance_mv` | slicer | larger of the dp - dn and xp - xn differences at that instant |
| `held_decisions` | slicer | of the two resolve runs, those whose outp still holds the decision 35 ps before the next edge |
| `clk_t_high_ps`, `clk_c_high_ps` | deserializer | high times read at the deserializer's pins |
| `capture_pulses_half`, `capture_pulses_quarter` | deserializer | capture clock pulses counted at half and at a quarter of the supply, one expected for each word |
| `extra_capture_pulses` | deserializer | `capture_pulses_quarter` less the words read |
| `stage_errors` | deserializer | even chain stages and divider bits that, 600 ps after a clk_c edge, do not hold what their input held at that edge (`even_chain_errors` and `divider_errors` split it) |
| `earliest_stage_move_ps` | deserializer | earliest change of e1 to e4, count_a or count_b against the nearest clk_c edge, negative when a flip-flop moved before its clock |

Every figure in this note comes from the schematic with estimated wire loads.

## Running the high times

The runs are made and judged by a sign-off configuration of their own, `char/high_time.toml`, of kind models. It holds the three locked corners (typical, slow and fast, copied from the locked limits, because including that file would bring its locked rows and their benches), the two testbenches above, and a `[[spec]]` row for each budget or check that they print:

| Row | Figure | Limit |
|---|---|---|
| `slicer_duty_resolve` | `slicer_duty.resolve_ps_5mv` | at most 500 ps |
| `slicer_duty_aperture` | `slicer_duty.aperture_ps` | at most 30 ps |
| `slicer_duty_offset` | `slicer_duty.offset_mv` | -4 to 4 mV |
| `slicer_duty_held_decisions` | `slicer_duty.held_decisions` | at least 2 |
| `deserializer_duty_bit_errors` | `deserializer_duty.bit_errors` | 0 |
| `deserializer_duty_setup_margin` | `deserializer_duty.setup_margin_ps` | at least 100 ps |
| `deserializer_duty_capture_setup` | `deserializer_duty.capture_setup_ps` | at least 100 ps |
| `deserializer_duty_stage_errors` | `deserializer_duty.stage_errors` | 0 |
| `deserializer_duty_extra_capture_pulses` | `deserializer_duty.extra_capture_pulses` | 0 |

The precharge figures, the clock high times and `earliest_stage_move_ps` are printed by the testbenches and judged by no row. Each row carries `at = {high_time = [...]}` with 620, 625 and 653 ps, which are the ends of the latch line's ranges above, rounded outwards to the ps and pooled, and the 625 ps of the block testbenches. Sign-off runs every row at each of these at every corner, so each testbench runs 9 times, and each value replaces the deck's `.param high_time`. Before the latch register the rows carried 401, 562, 577, 625, 643, 673 and 865 ps. You run the whole set with `make high-time`, which is

```
signoff run char/high_time.toml --only spec
```

The configuration includes no locked limits file, so its lock check would fail on every run. Only its spec check is run, and the verdict is therefore SIGNOFF PARTIAL at best, because `--only` leaves the other checks out and such a run is no sign-off. A missed row that `signoff/pending` lists under `high_time:spec:ROW` prints as open, and any other miss gives SIGNOFF FAIL. The configuration lies outside `signoff/`, so CI does not run it. Sign-off writes the table of rows to `build/signoff/high_time/spec/table.md` and each row's value at each corner and high time to `values.csv` beside it.

While you work on one block, you run one testbench at one corner and one or more high times, which prints every figure and judges the rows there:

```
signoff sim char/high_time.toml deserializer_duty --corner typical --at high_time=577p,865p -j 1
```

A whole run should take about 70 CPU minutes, almost all of it in the 9 deserializer runs (6.5 to 8.5 CPU minutes each, against about 20 CPU seconds for a slicer run). `signoff run` runs them side by side on every core unless you give `-j N`. Sign-off keeps each run's deck (`run.sp`) and log in its own folder under `spec/BENCH/CORNER_high_time_H/`.

## Results of the earlier script

The figures in this section and in Fix were made before the configuration above, by an earlier script (`char/high_time.py`, since removed). It wrote a copy of each testbench with its high time, ran it with `signoff sim` on a configuration that it generated, at the two ends of its own corner's range only (and 625 ps on request), and judged the figures against the budgets itself, so sign-off judged none of them. Each figure comes from `python3 char/high_time.py run --bench BENCH --corner CORNER --high H`, on the schematic. The CPU time is that of the whole `signoff sim` run.

| Slicer, corner and high time | typical 577 | typical 865 | slow 562 | slow 643 | fast 401 | fast 673 | budget or check |
|---|---|---|---|---|---|---|---|
| `resolve_ps_5mv` | 296.8 | 296.0 | 388.6 | 388.3 | 233.1 | 232.8 | at most 500 |
| `aperture_ps` | 23.3 | 25.0 | 29.1 | 29.3 | 19.3 | 19.5 | at most 30 |
| `offset_mv` | 0.0005 | -0.0005 | 0.0005 | -0.0005 | 0.0005 | 0.0005 | at most 4 |
| `held_decisions` | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| `precharge_shortfall_mv` | 3.5 | 12.3 | 6.1 | 7.6 | 1.6 | 3.0 | |
| `precharge_imbalance_mv` | 0.43 | 1.24 | 0.54 | 0.67 | 0.23 | 0.39 | |
| CPU time (s) | 20 | 18 | 22 | 18 | 17 | 15 | |

At 625 ps (the script's `--reference`) the slicer reads 296.8, 388.4 and 232.8 ps resolve time, 23.4, 29.3 and 19.5 ps aperture, and 4.0, 7.2 and 3.0 mV precharge shortfall at typical, slow and fast (about 17 CPU s each). The offset is that of a mismatch-free schematic, within the bisection's 0.9 uV step.

| Deserializer, corner and high time | typical 577 | typical 865 | slow 562 | slow 643 | fast 401 | fast 673 | budget or check |
|---|---|---|---|---|---|---|---|
| `bit_errors` (of 112) | 0 | 7 | 0 | 0 | 0 | 0 | 0 |
| `setup_margin_ps` | 3121.7 | 3353.9 | 3098.5 | 3133.9 | 2954.7 | 3160.8 | at least 100 |
| `capture_setup_ps` | 399.9 | 408.0 | 315.9 | 317.9 | 454.1 | 457.6 | at least 100 |
| capture pulses for 14 words, half / quarter supply | 14 / 14 | 14 / 14 | 14 / 14 | 14 / 14 | 14 / 14 | 14 / 14 | 14 |
| `stage_errors` (even chain / divider) | 0 | 7 / 0 | 0 | 0 | 70 (44 / 26), see below | 1, see below | 0 |
| `earliest_stage_move_ps` | 59.5 | -439.5 | 81.6 | 97.6 | -134.6 | 54.8 | above 0 |
| CPU time (s) | 472 | 518 | 479 | 510 | 450 | 454 | |

The typical 865 ps and fast 401 ps figures come from second runs with the script's `--save`, which added a `wrdata` of the clocks and chain nodes to the deck (the first runs, 485 and 507 CPU s, printed the same bit errors and margins). The fast 673 ps run read its stages from 9 ns on, and its one divider error is most likely the counter still held at 00 by the synchronised reset at the first clk_c edge after 9 ns, where the check expected it to move. The later runs start at the first word clock, and the first typical 865 ps run, which also started at 9 ns, read 8 stage errors against 7 in the second.

The slicers pass at every width. Their reset gets 385 ps at typical 865 ps and leaves xn, xp, dp and dn 12 mV below the supply, but only 1.2 mV apart, and the resolve time, aperture and offset move by less than 2 ps and 1 uV from their values at 625 ps. At fast 401 ps the 5 mV decision is latched 233 ps after the edge and held after the clock falls.

The deserializer passes at slow over the whole range, at typical 577 ps and at fast 673 ps. At typical 865 ps it makes 7 bit errors in 112, all from the second stage of the even chain. At fast 401 ps it makes no bit error, but flip-flops of the even chain or the divider change up to 135 ps before their clock edge.

## Cause

The deserializer's flip-flop (`deserializer_dff`) is a transmission-gate master-slave pair whose NMOS switches take one clock and whose PMOS switches take the other. The even chain, the divider and the reset synchroniser wire it with ck = clk_c and ckb = clk_t, so each half of every switch is driven by a different delay line.

At typical 865 ps both clocks are high for 240 ps after every rising edge. The master's input switch (NMOS on ckb) and the slave's switch (NMOS on ck) are then on together, so the flip-flop is transparent through its NMOS halves. The `--save` waveforms show how a bit is lost at the clk_c edge at 16.94 ns. e1 is low and e2 should fall, but the slave's NMOS switch lifts e2's qb only to 0.43 V against its own feedback, which clk_t still holds on. e1 then takes its next bit 110 ps after the edge, and e2's master, still open through its NMOS switch until clk_t falls at 17.2 ns, follows it up, so e2 stays high. Every stage error is such a lost fall of e2, which gives the 7 bit errors. The earliest move, 439 ps before a clk_c edge, is the same NMOS path passing a fall of e2 in the overlap that follows the clk_t edge.

At fast 401 ps both clocks are low for 224 ps before every rising edge. The slave's PMOS switch (on ckb) then opens while the master is still open, and it passes a rising qb but not a falling one. So every falling output of the even chain and of the divider comes 74 to 135 ps before its clk_c edge, and every rising output comes 56 to 97 ps after it, as in the waveforms of `--save` (e1 fell at 21.80 ns for the clk_c edge at 21.94 ns). The next stage's master is still open then, but only through its PMOS input switch, which pulls a falling input down weakly. In that example the master node of e2 fell from 1.88 V to 1.36 V and recovered at the edge, so e2 still took the old bit. The word is right, but the chain works only because that weak pull loses the race by about 0.45 V. The stage check counts each early fall as an error, because it reads the input at the edge after the fall, which is why `stage_errors` reads 70 with no bit error.

The capture clock gate did not glitch at any width (one pulse per word at a quarter and at half the supply), and at fast 401 ps count_a falls 74 ps before the clk_c edge while clk_t is low.

## Fix

The flip-flops of the even chain, the divider and the synchroniser now take ckb from an inverter on
clk_c (2 um NMOS, as the capture gate's inverter), so each flip-flop's two clocks come from one line
and overlap only by that inverter's delay at every high time. With that change alone, the counter
moves about 70 ps after clk_c rises, and at typical 865 ps clk_t is then still high, so the capture
gate gave 4 extra pulses in the run (`extra_capture_pulses`). The counter's two state bits therefore
pass latches that are open only while clk_t is low, and the capture gate takes the latched bits. The
state is stable for the 625 ps before the next clk_t rise at every width, and the gate cannot open
while clk_t is high. The odd chain's clock gate is unchanged, so the capture clock and the odd
chain's clock still pass through the same gate.

Each figure below comes from `python3 char/high_time.py run --bench deserializer_duty --corner CORNER
--high H`, the earlier script described in Results of the earlier script, on commit 8a50053 (schematic).

| Deserializer, corner and high time | typical 577 | typical 865 | slow 562 | slow 643 | fast 401 | fast 673 | budget or check |
|---|---|---|---|---|---|---|---|
| `bit_errors` (of 112) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `setup_margin_ps` | 3156 | 3107 | 3160 | 3167 | 3147 | 3150 | at least 100 |
| `capture_setup_ps` | 399.1 | 405.1 | 315.0 | 317.0 | 451.2 | 455.2 | at least 100 |
| `extra_capture_pulses` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `stage_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `earliest_stage_move_ps` | 70.7 | 70.7 | 101.0 | 99.0 | 64.7 | 52.1 | above 0 |
| CPU time (s) | 432 | 411 | 486 | not kept | 406 | 427 | |

Every flip-flop now moves after its own clock edge, by at least 52 ps, and the word is right at
every width. The trained lane at typical, slow and fast with this deserializer is in the README.

## Sign-off runs on the current blocks

The configuration has not been run as a whole on the current blocks. The runs below were made on commit 05e1256 (schematic), whose slicer and deserializer give the earlier figures again wherever both were run. The slicer ran at every corner and high time, with sign-off judging its four rows, by

```
signoff sim char/high_time.toml slicer_duty --corner typical,slow,fast --at high_time=401p,562p,577p,625p,643p,673p,865p -j 2
```

which took 428 CPU s for its 21 runs. The deserializer ran only at the two widths that failed before the fix, by `signoff sim char/high_time.toml deserializer_duty --corner typical --at high_time=865p -j 1` and the same at fast with 401p (400 and 414 CPU s).

| Slicer at typical, high time (ps) | 401 | 562 | 577 | 625 | 643 | 673 | 865 |
|---|---|---|---|---|---|---|---|
| `resolve_ps_5mv` | 297.1 | 296.9 | 296.8 | 296.8 | 296.7 | 296.6 | 296.0 |
| `aperture_ps` | 23.1 | 23.3 | 23.3 | 23.4 | 23.4 | 23.6 | 25.0 |
| `precharge_shortfall_mv` | 2.4 | 3.4 | 3.5 | 4.0 | 4.2 | 4.7 | 12.3 |

| Slicer at slow, high time (ps) | 401 | 562 | 577 | 625 | 643 | 673 | 865 |
|---|---|---|---|---|---|---|---|
| `resolve_ps_5mv` | 389.0 | 388.6 | 388.6 | 388.4 | 388.3 | 388.2 | 388.1 |
| `aperture_ps` | 28.7 | 29.1 | 29.2 | 29.3 | 29.3 | 29.5 | 37.1 |
| `precharge_shortfall_mv` | 4.3 | 6.1 | 6.3 | 7.2 | 7.6 | 8.4 | 29.3 |

| Slicer at fast, high time (ps) | 401 | 562 | 577 | 625 | 643 | 673 | 865 |
|---|---|---|---|---|---|---|---|
| `resolve_ps_5mv` | 233.1 | 233.0 | 233.0 | 232.9 | 232.9 | 232.8 | 232.4 |
| `aperture_ps` | 19.3 | 19.5 | 19.5 | 19.5 | 19.5 | 19.5 | 20.1 |
| `precharge_shortfall_mv` | 1.6 | 2.3 | 2.3 | 2.7 | 2.8 | 3.0 | 6.9 |

`held_decisions` is 2 and `offset_mv` within 0.0005 mV of zero in all 21 runs. Sign-off finds one row missed: `slicer_duty_aperture` reads 37.1 ps at slow and 865 ps, against 30 ps. With 385 ps of reset at ss, 1.71 V and 125 C, dp and dn reach only 1.681 V of the 1.71 V supply (xn and xp 1.710 V), and the 10% instant of the sampling window (`aperture_start_ps`) moves from 7.1 ps after the clock edge at 643 ps to 2.4 ps before it, while its 90% instant moves only from 36.4 to 34.7 ps. The slow line's own sweep gave no high time above 643 ps, so this width comes from pooling the corners' ranges, not from a period that the slow line was seen to make. A stronger precharge in the slicer would remove the miss, but it was not tried here. Until then, or until the row is listed in `signoff/pending` as `high_time:spec:slicer_duty_aperture` with its reason, a whole run ends in SIGNOFF FAIL, not PARTIAL.

| Deserializer, corner and high time | typical 865 | fast 401 | Limit |
|---|---|---|---|
| `bit_errors` (of 112) | 0 | 0 | 0 |
| `setup_margin_ps` | 3106.9 | 3146.9 | at least 100 |
| `capture_setup_ps` | 405.1 | 451.2 | at least 100 |
| `stage_errors` | 0 | 0 | 0 |
| `extra_capture_pulses` | 0 | 0 | 0 |
| `earliest_stage_move_ps` | 70.7 | 64.7 | |
| `clk_t_high_ps` / `clk_c_high_ps` | 865.1 / 865.1 | 401.1 / 401.1 | |

Both deserializer runs meet all five rows.

## What was not run

- The whole configuration (42 testbench runs) has not been run on the current blocks, so no verdict of a whole run is recorded. The slicer's aperture miss above already makes it SIGNOFF FAIL. The deserializer was run by sign-off only at typical 865 ps and fast 401 ps, and its other 19 combinations of corner and high time were not run.
- The high times come from the every-code sweep of the delay line with its flip-flop code register (commit 4f18994). A reworked register gives other widths, and the `at` list must then be taken again from a new sweep.
- Strobe delay line puts the spread of the high time down to the register write, so the widths at the ends of the ranges are expected only in periods in which the code changes, which these runs did not show. Whether such a period can reach the deserializer outside the preamble, while word alignment holds the divider in reset, was not run.
