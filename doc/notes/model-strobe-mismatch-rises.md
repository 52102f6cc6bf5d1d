# Model: extra clock rises in the mismatch samples

In the clean-clone CI run, 7 of the 8 mismatch samples of the model bench at typical stopped in the strobe deck with "strobe_code255.txt: clk_c rose 6 times for 4 strobe edges" (clk_t in samples 3, 6 and 8). The old deck counted the clock rises after each line's first DQS crossing and allowed one more than the strobe edges, for the start level that the c line passes on (Model: extra clk_c rise in the two-line strobe deck).

## What the waveforms show

The waveforms of that run were read for the typical corner and all 8 samples (`strobe_code255.txt` for the clocks, `strobe_taps.txt` for the 32 tap nodes of each line at code 0).

The line itself delays every strobe edge steadily. In every sample, the four rises that the strobe edges fire come out 1.25 ns apart, and their delays at code 255 agree within 1.7 ps from the first edge to the last:

| Run | clk_t, four fired rises (ps) | clk_c, four fired rises (ps) | extra rises before the first fired one, clk_t / clk_c |
|---|---|---|---|
| typical | 3233.6, 3232.8, 3232.7, 3233.1 | 3228.4, 3228.5, 3229.0, 3230.1 | 0 / 1 |
| sample 1 | 3254.8, 3253.9, 3254.0, 3254.1 | 3253.9, 3253.8, 3254.4, 3255.3 | 1 / 2 |
| sample 3 | 3254.8, 3254.0, 3254.1, 3254.6 | 3233.6, 3233.6, 3233.4, 3234.8 | 2 / 1 |
| sample 7 | 3237.0, 3236.3, 3236.5, 3236.7 | 3223.5, 3223.5, 3223.9, 3225.1 | 1 / 2 |
| sample 8 | 3218.2, 3217.4, 3217.3, 3217.8 | 3253.8, 3253.8, 3254.4, 3255.3 | 2 / 1 |

Rises at the power-up instant (about 0.93 ns) are not counted here, and the count of clk_c includes the start level rise at about 4.0 ns. Every extra rise comes 1.8 to 4.1 ns into the run, before the first strobe edge reaches the output (about 4.65 ns for clk_t and 5.3 ns for clk_c), and the pulses are 156 ps to 2.3 ns wide, so they are neither glitches on a running clock nor an edge counted twice.

The tap nodes show where they come from. With matched devices, the chain leaves the supply ramp with taps 5 to 31 high, and the low input level then sweeps down the chain as one falling edge, which is the start level rise of the note above. Under mismatch, each tap's two inverters resolve the ramp on their own, so the chain starts as a pattern of high and low stretches. Every boundary between two stretches travels down the chain as an edge at the speed of a strobe edge. In sample 1, taps 2, 3, 20, 24, 28 and 31 of the t line switch between 0.85 and 1.9 ns before any strobe edge reaches them, and tap 31 of the c line in sample 4 rises at 0.94, 1.25, 1.9 and 2.49 ns before the first fired edge at 3.24 ns. The pattern has left the chain one line delay after the ramp, about 3.3 ns at typical, and every later edge is a strobe edge.

## Cause

The failure is in the measurement, not in the line. A count of rises from the start of the run depends on how many boundaries the power-up pattern of that sample holds, and sample 7 passed only because its pattern held fewer. No sample shows a lost, doubled or moved strobe edge once the pattern has left. In the slice the line is powered long before the strobe starts, so the pattern has left by then. Whether the pulses reach the receive logic at power-up depends on rx_reset at that time, which was not checked here.

## Fix

The strobe measurement no longer counts rises (Model: strobe deck cost). It follows each measured strobe edge from its own DQS crossing through the receiver, every tap and the select to the clock, and it requires the taps of the measured edge to repeat those of the edge before it within 20 ps. A power-up pulse ahead of the measured edge is then never mistaken for it.

## Separable table under mismatch

With the rises no longer counted, the mismatch samples reach the bench's check of the separable table against a direct run at code 255, which fails above 20 ps. The table of a code adds its fine delay at tap 0 to its tap's delay from tap 0, so it assumes that every tap reaches the clock through the same leaf inverter and select path delay. Under mismatch each tap has its own minimum leaf inverter and first select levels, and the check reads (table against direct run, clk_t / clk_c, in ps):

| Sample | check, clk_t / clk_c (ps) | timing margin, long / short channel (UI) |
|---|---|---|
| 1 | +27.3 / -5.7 | stops at the check |
| 2 | -3.2 / +9.7 | 0.4465 / 0.7929 |
| 3 | -1.6 / +15.8 | 0.4621 / 0.7876 |
| 4 | -2.6 / -9.3 | 0.4629 / 0.8048 |
| 5 | +19.0 / +19.8 | 0.4487 / 0.7941 |
| 6 | +1.5 / -12.3 | 0.4531 / 0.7946 |
| 7 | -13.2 / -3.5 | 0.4594 / 0.7880 |
| 8 | -8.3 / +20.3 | stops at the check |

In sample 1 the t line's direct delay at code 255 is 3253.4 ps, where fine setting 7 (1020.0 ps) and the taps (264.2 ps at tap 0, 2470.3 ps at tap 31) add up to 3226.1 ps, so the path through tap 31 is 27.3 ps longer than the path through tap 0. The old deck, whose tap, fine and code-255 transients in that sample read the same draws (taps within 0.8 ps, code 7 within 0.6 ps and code 255 within 0.7 ps of the new run), gives 27.2 ps from its own waveforms, so the difference belongs to the line and not to the measurement. The bench stops on it, as it is meant to, because the model would train on delays that the line does not have near code 255.

This is a property of the line under mismatch, and the circuit was not changed here. The figures above come from `signoff sim signoff/cedova.toml model --corner typical --samples 8 -j 3` with the separable table, from the schematic and the model.

## Table of every coarse tap

The strobe run now measures every coarse tap through its own leaf and select path (code 8k for k = 0 to 31, each on its own strobe edge), and the table adds the fine step at tap 0 to the delay of its own coarse tap (Model: strobe deck cost). Every sample then passes the check at code 255 within 1.8 ps. The same runs show that the check at code 255 saw only part of the separable table's error. Within one sample, a tap's own path differs from the chain's tap delay by up to 48 ps, and the steps of the table run from -36 to +48 ps, so the line is not monotonic under mismatch.

| Sample | check, clk_t / clk_c (ps) | separable table against code 255, clk_t / clk_c (ps) | largest difference from the separable table, clk_t / clk_c (ps) | timing margin, long / short channel (UI) |
|---|---|---|---|---|
| typical, no mismatch | -0.8 / -1.3 | -0.7 / -0.9 | 2.1 / 1.8 | 0.4519 / 0.8249 |
| 1 | +0.2 / -0.6 | +26.8 / -6.2 | 44.0 / 33.3 | 0.4233 / 0.8179 |
| 2 | -1.8 / -1.0 | -4.3 / +9.0 | 20.0 / 38.2 | 0.4461 / 0.7901 |
| 3 | -1.1 / -0.6 | -2.6 / +15.0 | 30.1 / 26.9 | 0.3919 / 0.8354 |
| 4 | -0.6 / -0.6 | -3.2 / -9.5 | 17.9 / 24.8 | 0.4259 / 0.6807 |
| 5 | -0.6 / -0.0 | +18.4 / +19.8 | 47.6 / 19.8 | 0.3927 / 0.7311 |
| 6 | -0.7 / -1.1 | +0.9 / -12.6 | 32.2 / 33.7 | 0.4374 / 0.7732 |
| 7 | -0.6 / -0.5 | -14.1 / -4.0 | 25.9 / 30.8 | 0.4331 / 0.8139 |
| 8 | -0.9 / -1.1 | -9.0 / +19.2 | 29.0 / 29.6 | 0.4307 / 0.7801 |

The figures come from `signoff sim signoff/cedova.toml model --corner typical --samples 8 -j 2`, from the schematic and the model. The separable table and its differences are computed from the same strobe run, from the fine delays at tap 0 and the chain's tap delays. Every sample now prints a margin, and the lowest is 0.3919 UI on the long channel (sample 3) against at least 0.2 UI. The lower margins against the separable table's 0.4465 to 0.4629 UI come from the table, which now follows the delays that the line has at the trained codes.
