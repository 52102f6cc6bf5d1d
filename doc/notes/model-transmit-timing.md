# Model: transmit and strobe timing in the margin

The model built every pulse from one ideal ramp, the mean of the driver's rising and falling edges, and launched DQ and DQS from it at the same instant. Every bit was exactly 1 UI and DQS had exactly 50% duty, and the slicer had no vertical mask. The lane's falling DQ edges lag its rising ones, which narrows the lane's eye where the model's did not move, and at the logic's Vref the model's long-channel eye was 0.053 to 0.078 UI wider than the lane's (note Model: compared with the lane on like terms).

## Fix

The transmit timing deck (`blocks.driver`) runs each pad's serializer, predriver and output stage into 45 ohm and 200 fF from the same clocks, one pad a deck because one deck of all three held about 2 GB. It gives the 20-80% rise and fall times and, for DQ, the mid-swing crossing of each edge kind (rising, falling) that starts an even or an odd bit, and for DQS the crossing of DQS_t and DQS_c rising and falling, all after the ideal start of the bit. From these come the rising and falling delays, the even and odd bit widths, the DQS duty and the DQ to DQS skew (`transmit_figures`).

The channel deck then drives each copy of the channel with its own edge, each ramp taking its own time: DQ rising, DQ falling, DQS in both directions, and the aggressors at the mean edge. The victim's waveform is the sum of its edges' responses, each launched at its kind's and parity's measured instant (`link.edge_wave`). The eye of each parity is found from those responses by a two-state search over the bits, which keeps the worst sum that ends in each level (`link.edge_eye`), so the even eye serves clk_t and the odd eye clk_c. The running strobe is built from its rising and falling responses at their own launches, and its falling crossing's departure from one UI after its rising one at the reader's pad moves every clk_c instant (`link.running_strobe`).

The slicer deck adds the smallest overdrive that the even slicer resolves to half the supply within 500 ps of its clock's rise, and the eye must clear it on both rails around Vref (`Eye.mask`).

## Figures

The transmit deck and the slicer deck at each corner, from `signoff sim signoff/cedova.toml model --corner CORNER --samples 0` on commit 12fc83d (output stage extracted, every other block schematic):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| rising / falling delay from the bit start (ps) | 505.4 / 520.0 | 644.3 / 662.2 | 387.8 / 399.7 |
| even / odd bit width at the pad (ps) | 625.2 / 624.8 | 625.3 / 624.7 | 625.1 / 624.9 |
| DQS duty | 0.5004 | 0.5006 | 0.5002 |
| DQ to DQS skew (ps) | -0.23 | -1.98 | 0.39 |
| DQS falling crossing after one UI at the reader's pad, long / short channel (ps) | 0.6 / 0.5 | 1.1 / 0.8 | 0.3 / 0.3 |
| slicer sensitivity, mask half-height (mV) | below 0.01 | 0.06 | below 0.01 |
| timing margin, long channel, before / after (UI) | 0.460 / 0.458 | 0.387 / 0.410 | 0.463 / 0.466 |
| timing margin, short channel, before / after (UI) | 0.826 / 0.799 | 0.743 / 0.707 | 0.833 / 0.812 |

The margins before are those of the clean-clone CI run of commit 91e6347. The margin is twice the smaller distance from the trained instant to the 1e-12 points, for the worse slicer. The falling edge lags the rising one by 12 to 18 ps, the bit widths and the duty stay within 0.35 ps and 0.06% because the serializer's clocks have exact duty, and the sensitivity is far inside the 5 mV budget because a noiseless slicer regenerates fast. The long channel's margin at slow rose by 0.023 UI, and the model's trained Vref code moved from 34 to 35 there. Which of the new terms raised it was not traced.

## Lane against the model at the same Vref

The lane's width minus the model's at the logic's Vref, before (the waveforms of the CI run of commit 91e6347 against the model of that commit) and after (`signoff sim signoff/cedova.toml lane` and `lane_short` at each corner on commit 12fc83d):

| Channel | Typical | Slow | Fast |
|---|---|---|---|
| long, before (UI) | -0.069 | -0.078 | -0.053 |
| long, after (UI) | -0.048 | -0.046 | -0.033 |
| short, before (UI) | -0.061 | -0.064 | -0.048 |
| short, after (UI) | -0.036 | -0.035 | -0.027 |

The model's eye stays wider than the lane's by about 0.03 to 0.05 UI, and the width error, signed, is 8.8, 8.5 and 6.0% on the long channel and 4.0, 4.0 and 3.1% on the short one. The model still leaves out that the output stage's impedance changes during an edge (its edges are ramps through one source resistance), and its aggressors switch at the mean edge. Which of these holds the rest of the difference was not traced.
