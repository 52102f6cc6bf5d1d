# Model: strobe deck cost

The model's strobe table comes from three decks in `model/blocks.py`: a short probe of the tap chain, one strobe run of both lines, and a small deck for the slicers' sampling instant. Together they take 233 to 251 CPU s a corner in `signoff sim`, against 996 to 1136 CPU s for the 17 transients of the old strobe deck.

## Table

Each line's table is built from 40 delays measured in the strobe run, one on each strobe edge:

    table[code] = coarse[code // 8] + fine[code % 8] - fine[0] + offset

Here coarse[k] is the delay from the firing DQS crossing to the clock rise at code 8k, so each coarse tap enters through its own leaf inverter and select path. fine[f] is the delay at code f (coarse tap 0), and offset is the slicer's sampling instant against its clock. A direct measurement at code 255 checks the table, and the model bench stops when the two differ by more than 20 ps.

The fine settings are measured at tap 0 because the check at code 255 is then a real test of the table. It compares the fine step at tap 31 with the one at tap 0. Measuring the fine settings at tap 31 would cost the same seven edges and make the check read its own data.

## Strobe run

The run holds both strobe_receiver and strobe_delay pairs, both slicers and the deserializer as the clock load, and sends a continuous strobe from 1.2 ns. Both delay lines are held in reset, so each code register is transparent and follows its code pins at once. Each line's eight code pins are driven by PWL sources through 1 kohm, and each line steps through its codes at its own times:

| Codes | Strobe edges measured | Code set before the DQS crossing that fires the edge |
|---|---|---|
| 0 | 3rd | from the start |
| 1 to 7 | 4th to 10th | 450 ps |
| 8, 16, ..., 248 | 11th to 41st | 450 ps, less k tap delays for code 8k |
| 255 | 42nd | 450 ps, less 31 tap delays |

A code is set one tap delay later for each coarse step, so it reaches the select a fixed time before its own edge reaches the tap below the selected one, whatever the tap. The coarse codes run upwards, so the edge before each one leaves the select through the tap below. The tap delay that sets this schedule comes from the probe, a bare copy of the chain with its leaf inverters and one rising edge (2.3 to 2.8 CPU s). It read 71.4 ps at typical, 93.7 ps at slow and 56.5 ps at fast, and the schedule fails unless it lies between 30 and 140 ps.

The line starts from the supply ramp, and under mismatch its chain leaves the ramp with a pattern of high and low stretches that drains out as a train of pulses within one line delay (Model: extra clock rises in the mismatch samples). No rise is therefore counted. Every measured edge is followed from its own DQS crossing to the receiver's rise, along the taps up to its coarse tap, to the fall of the select output and of the fine stage, and to the clock rise. The measurement fails unless:

- the tap delays of the settled edge repeat those of the edge before it within 20 ps, and those of every measured edge repeat the settled edge's within 20 ps,
- the fine lines t0 to t6 stand still from 30 ps before the edge enters the fine stage to 30 ps after it leaves, at the levels of the code being measured,
- the select levels g0 to g4 stand still from 30 ps before the edge reaches the tap below the selected one until 30 ps after it leaves the fine stage, at the Gray code of the coarse tap.

The rule on the select levels means that a level only switches while its two inputs agree, so a code step never cuts an edge short. The run writes the DQS pads, both receiver outputs, both clocks, all 64 tap nodes, and each line's select output, fine stage output, o2, select levels and fine lines. It ends 2.6 ns after the last code change, about 0.8 ns after the last clock rise at slow. It uses KLU.

### First edge after a coarse step

Each coarse code is measured on the first strobe edge after its select has moved. The falling strobe edge just before it has then passed the select through the tap below, so the select path carries a low time one tap longer or shorter than in steady operation. To size this, the strobe run was built by hand at slow (1.71 V) with code 0 and then codes 8k for k = 1, 2, 3, 4, 6, 7, 14, 15, 30 and 31, each held for two edges. The first edge read 5.4 to 6.1 ps longer than the second at taps 3, 7, 15 and 31, 2.6 to 3.4 ps longer at tap 6, and within 2.5 ps at taps 1, 2 and 4 (taps 14 and 30 were reached by a jump of several taps and are not comparable). The same pattern shows in the slow table, whose coarse delays at taps 3, 7, 11, 15, 19, 23, 27 and 31 lie 4.6 to 8.0 ps above the chain's taps plus the fine delay at tap 0, and at taps 6, 14, 22 and 30 4.1 to 8.4 ps above it. It also explains the -5.6 / -5.8 ps of the check at code 255 at slow. At typical and fast the coarse delays lie within 2.5 ps of that sum. Holding each coarse code for two edges and measuring the second would remove the error, but it adds 31 strobe periods, about 150 CPU s a corner.

## Sampling instant

The line's delay does not move the slicer's sampling instant against its clock, so the offset is measured once, at code 0, in a deck of its own. Each clock is rebuilt by a copy of the line's output inverter (3/7 and 5 fF of wire, as in strobe_delay) from the o2 waveform of the strobe run, from 300 ps before the previous clock rise to 500 ps after the measured one. Code 0 is set from the start, so both rises in this window are at code 0. Both slicers and the deserializer sit on the rebuilt clocks, and seven bisection steps place each slicer's data step on its sampling instant. The rebuilt clock rise lies within 0.7 ps of the recorded one at every corner. Under mismatch the copied inverter takes its own draw, which moved the rise 2.3 ps in one sample, so the bench fails only beyond 10 ps, which catches a replay of the wrong window. The offset is taken against the rebuilt rise, so such a shift does not enter it.

The replay source is a behavioural source with a `pwl(time, ...)` expression, because it sets no breakpoints. A PWL voltage source set a breakpoint at every point of the record, which forced fine steps around each clock edge, and it put the sampling instant 1.8 to 2.0 ps earlier against the clock at fast than the old deck's bisection (16.4 against 18.2 ps), where the behavioural source reads 17.7 and 17.8 ps. A run of the old deck at fast with a 2 ps step limit put the clock rise 2.1 ps earlier than the same deck at 10 ps, so every strobe table of the model carries an error of about 2 ps from the 10 ps step limit.

## Results

Figures from the schematic and the model, from `signoff sim signoff/cedova.toml model --corner CORNER --samples 0` at each corner. The separable table is the one the model used before, the fine delays at tap 0 plus each tap's delay from tap 0, computed here from the same strobe run.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| tap probe (CPU s) | 2.8 | 2.5 | 2.5 |
| strobe run (CPU s) | 218.2 | 212.3 | 231.4 |
| sampling deck (CPU s) | 12.3 | 21.7 | 16.6 |
| table against code 255, clk_t / clk_c (ps) | -0.8 / -1.3 | -5.6 / -5.8 | -0.9 / -1.0 |
| separable table against code 255, clk_t / clk_c (ps) | -0.7 / -0.9 | +1.7 / +2.1 | +1.1 / +1.5 |
| largest difference from the separable table, clk_t / clk_c (ps) | 2.1 / 1.8 | 7.5 / 8.4 | 2.0 / 2.5 |
| smallest and largest code step, clk_t (ps) | 6.5 to 10.5 | 0.2 to 16.8 | 5.2 to 7.6 |
| timing margin, long channel (UI) | 0.4519 | 0.4407 | 0.4583 |
| timing margin, short channel (UI) | 0.8249 | 0.7860 | 0.8438 |
| ZQ convergence (word clocks) | 148 | 140 | 152 |

With the separable table the same corners read 0.4532, 0.4501 and 0.4591 UI on the long channel and 0.8348, 0.8121 and 0.8320 UI on the short one (the runs named in the earlier version of this note). The CPU time of a run moves by about 15% with the machine's load. The strobe run now simulates 55.5 ns against 16.2 ns, because each line needs 40 measured edges of 1.25 ns, so the three decks together take more than the 200 CPU s a corner that were planned for the strobe path. The eight mismatch samples at typical took 229 to 269 CPU s for the three decks (Model: extra clock rises in the mismatch samples).

## Device bypass

The strobe run now uses `option bypass=1` beside KLU, as the lane decks do. Three copies of the typical strobe deck of the clean-clone run of commit 823e1ad were run side by side on an otherwise idle machine, with user CPU read by `time`:

| Deck | User CPU (s) | Largest clock rise difference (ps) |
|---|---|---|
| as run in CI (KLU) | 232.4 | reference |
| KLU and bypass | 208.9 | 0.35 on clk_t, 0.33 on clk_c |
| KLU, deserializer removed | 196.0 | 13.1 on clk_t, 21.3 on clk_c |

Bypass moves no clock rise by more than 0.35 ps over the 44 rises of each line, so it is kept. The deserializer, which the run holds in reset, still loads both clocks by 13 to 21 ps of delay, so it stays in the run.

With bypass, `signoff sim signoff/cedova.toml model --corner CORNER --samples 0` (schematic and model) read these figures, against the clean-clone run of commit 823e1ad:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| strobe run (CPU s), with bypass | 186.6 | 229.8 | 262.5 |
| strobe run (CPU s), CI run of 823e1ad | 251.2 | 217.6 | 259.5 |
| timing margin, long channel (UI), with bypass | 0.4560 | 0.4490 | 0.4482 |
| timing margin, long channel (UI), CI run | 0.4561 | 0.449 | 0.448 |
| timing margin, short channel (UI), with bypass | 0.8284 | 0.7724 | 0.8189 |
| timing margin, short channel (UI), CI run | 0.8276 | 0.773 | 0.819 |

The slow and fast runs ran with eight to ten other simulations on the 8 cores, and CPU time rises with that load, so their times are not comparable with the typical run's.

The slow table's half-picosecond change was still enough to move the logic's choice between two strobe windows one UI apart, which its rule for near-equal windows now settles (Strobe training: a one-code change moved the slow corner one UI later).
