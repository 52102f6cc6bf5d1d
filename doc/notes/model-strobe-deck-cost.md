# Model: strobe deck cost

The model's strobe table comes from two decks in `model/blocks.py`: one strobe run of both lines, and a small deck for the slicers' sampling instant. Together they take 82 to 110 CPU s a corner in `signoff sim`, against 996 to 1136 CPU s for the 17 transients that they replace in the clean-clone CI run.

## Strobe run

The run holds both strobe_receiver and strobe_delay pairs, both slicers and the deserializer as the clock load, as the old deck did, and sends a continuous strobe from 1.2 ns. Both delay lines are held in reset, so each code register is transparent and follows its code pins at once. Each line's eight code pins are driven by PWL sources through 1 kohm, and each line steps through its codes at its own times:

| Code | Strobe edge measured | Code set |
|---|---|---|
| 0 | 3rd | from the start |
| 1 to 7 | 4th to 10th, one edge each | 450 ps before the DQS crossing that fires the measured edge |
| 255 | first edge whose tap 31 rises after the top select level has moved | 100 ps before the 11th DQS crossing |

The chain's load does not depend on the code, so the run reaches every coarse tap while the select sits at tap 0, and a code change only has to settle in the select and the fine stage. A fine setting reaches the fine loads 310 to 650 ps after its pins move (fast to slow). Set 450 ps before the crossing, it arrives after the edge before it has left the fine stage and before the measured edge enters it, at every corner. Set 200 ps before the crossing, it arrived so late that fine setting 7 read 1.4 ps short at typical, and set 100 ps after the crossing it arrived while the edge was in the fine stage at fast.

The line starts from the supply ramp, and its chain leaves the ramp with a pattern of high and low stretches that drains out as a train of pulses within one line delay (Model: extra clock rises in the mismatch samples). No rise is therefore counted. Every measured edge is followed from its own DQS crossing to the receiver's rise, along all 32 taps, to the fall of the select output and of the fine stage, and to the clock rise. The measurement fails unless:

- the tap delays of the measured edge repeat those of the edge before it within 20 ps,
- the fine lines t0 to t6 stand still from 30 ps before the edge enters the fine stage to 30 ps after it leaves, at the levels of the code being measured,
- the top select level stands still while the edge passes the select, and sits at the other level for code 255.

The run writes the DQS pads, both receiver outputs, both clocks, all 64 tap nodes, and each line's select output, fine stage output, o2, top select level and fine lines. It ends 2.6 ns after the last code change, at least 0.5 ns after the code-255 clock rise at every corner. It uses KLU, which gave the same delays as the default solver within 0.01 ps on the same run at typical, at 87 CPU s against 132 CPU s for runs of about the same length.

## Sampling instant

The line's delay does not move the slicer's sampling instant against its clock, so the offset is measured once, at code 0, in a deck of its own. Each clock is rebuilt by a copy of the line's output inverter (3/7 and 5 fF of wire, as in strobe_delay) from the o2 waveform of the strobe run, from 300 ps before the previous clock rise to 500 ps after the measured one. Both slicers and the deserializer sit on the rebuilt clocks, and seven bisection steps place each slicer's data step on its sampling instant, as the old deck did. The rebuilt clock rise lies within 0.7 ps of the recorded one at every corner. Under mismatch the copied inverter takes its own draw, which moved the rise 2.3 ps in one sample, so the bench fails only beyond 10 ps, which catches a replay of the wrong window. The offset is taken against the rebuilt rise, so such a shift does not enter it.

The replay source is a behavioural source with a `pwl(time, ...)` expression, because it sets no breakpoints. A PWL voltage source set a breakpoint at every point of the record, which forced fine steps around each clock edge, and it put the sampling instant 1.8 to 2.0 ps earlier against the clock at fast than the old deck's bisection (16.4 against 18.2 ps), where the behavioural source reads 17.7 and 17.8 ps. That PWL result did not move with a 2 ps step limit or reltol 1e-4, so it is the converged value of the replay. A run of the old deck at fast with a 2 ps step limit put the clock rise 2.1 ps earlier than the same deck at 10 ps, so every strobe table of the model, old or new, carries an error of about 2 ps from the 10 ps step limit. The behavioural source keeps the replay in the same numerical setting as the strobe run, and the tables stay comparable with those of earlier runs.

## Results

Figures from the schematic. The model figures come from `signoff sim signoff/cedova.toml model --corner CORNER --samples 0` at each corner, and the old deck's figures from the clean-clone CI run, whose `plant.json` tables are the reference.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| strobe run (CPU s) | 89.8 | 78.4 | 92.2 |
| sampling deck (CPU s) | 20.3 | 17.7 | 17.6 |
| old strobe deck (CPU s) | 1098.8 | 995.7 | 1135.5 |
| largest table difference from the old deck, clk_t / clk_c (ps) | 1.15 / 1.69 | 1.81 / 0.81 | 2.01 / 2.74 |
| the same, with the old taps of the second-to-last strobe edge (ps) | 1.15 / 1.48 | 1.75 / 0.66 | 1.78 / 1.96 |
| separable table against code 255, worse line (ps) | 0.3 | 3.1 | 0.9 |
| timing margin, long channel (UI), new / old | 0.4532 / 0.4551 | 0.4501 / 0.4516 | 0.4591 / 0.4496 |
| timing margin, short channel (UI), new / old | 0.8348 / 0.8384 | 0.8121 / 0.8132 | 0.8320 / 0.8397 |
| ZQ convergence (word clocks) | 148 | 140 | 152 |

An earlier `signoff sim` run of the same decks took 96.3, 81.7 and 90.3 CPU s for both, so the CPU time moves by about 15% with the machine's load. The same decks run by hand on the clean-clone run's headers gave the same tables to 0.01 ps. The trained codes are those of the old deck, except dqs_code_t at fast (102 against 101), which moves the fast margins.

At fast, the clk_c table lies 2.74 ps from the old one at code 211. The old deck measured each tap on the last strobe edge of its run, and on clk_c at fast that edge reads tap 26 and tap 31 about 1 ps later than the two edges before it, which agree within 0.4 ps. With the old taps taken from the second-to-last edge, every table lies within 1.96 ps of the new one. The remaining differences are of the size of the step limit's own error.
