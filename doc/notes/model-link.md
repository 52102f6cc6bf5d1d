# Model: link model and its bench

The link model (`model/link.py`, `model/blocks.py`, `model/model_bench.py`) takes every parameter from block decks that it runs at the corner on the transistor netlist that signoff supplies. It then builds the pulse responses of driver, channel, pads and termination, computes the peak-distortion eye and the bathtub, trains the strobe and Vref codes by the logic's rules, and prints the timing margin on both channels and the ZQ convergence time. You run it with

```
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/cedova.toml model --corner typical
```

or outside signoff with `python3 model/model_bench.py --corner typical`, which works in `runs/model/<corner>/`.

## Block decks

Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so a mismatch sample changes every instance in it. The run folder gets a `.spiceinit` with `ngbehavior=hsa` (as the lane uses) and `skywaterpdk`, and with the sample's seed as `rndseed`.

| Deck | What it measures | Figures used by the model |
|---|---|---|
| replicas | pull-up and pull-down replica at VDDQ/2, codes 0 to 35, one operating point each | `pullup_ohm`, `pulldown_ohm` |
| comparators | both zq_reference taps, and both zq_comparator trips from a slow ramp up and down (the two crossings are averaged, so the decision lag cancels), then the decision after a step to 1 mV past the lower trip, both ways | `lower_threshold_v`, `upper_threshold_v`, `comparator_decision_ns` |
| driver | serializer, predriver and output stage at the calibrated codes into 45 ohm to VDDQ and 200 fF | levels, 20-80% rise and fall |
| slicers | two slicers on one input, offset of each by bisection, 10% and 90% instants of a 20 mV step on the even one | offsets, aperture |
| vref | vref_dac at 64 codes (the lane's own deck) | `vref_v` |
| channel_long_steps, channel_short_steps | step responses of the victim, each aggressor and the strobe pair, each on its own copy of the committed channel | pulse responses, bit start, DQS crossing |
| strobe | strobe_receiver, strobe_delay, both slicers and the deserializer from the DQS pads, one run with the codes stepped | `strobe_t_ps`, `strobe_c_ps`, duty figures |
| strobe_sample | both slicers and the deserializer on clocks rebuilt from the strobe run, bisected data edges | sampling offset of each slicer |

The strobe table is separable. The strobe run gives every coarse tap's delay from the tap nodes of the chain, the fine settings 1 to 7 at coarse tap 0, and code 255, which checks the table. The strobe_sample deck gives each slicer's effective sampling instant against its clock at code 0, by bisection on the instant of a 200 mV step at each slicer's input (seven steps to 1.6 ps). The table of a code is its fine delay plus its tap's delay from tap 0, plus the sampling offset, and the bench prints the difference from the direct run at code 255. The path is described by one `StrobePath` value in `model/blocks.py` (instances, code pins, tap nodes and probed inner nodes of each line). The deck holds the two matched lines of `dq_receive`: one strobe_receiver with DQS_t on its positive input and one with the inputs swapped, each followed by its own strobe_delay with its own code. How the run steps the codes and why each edge is followed from its own DQS crossing is in Model: strobe deck cost.

The strobe run starts from zero with the supplies ramping. The operating point of the delay line's latches needed gmin and source stepping, which failed and then cost more than the transient. After the ramp the chain holds a power-up pattern that leaves it as a train of pulses within one line delay (Model: extra clock rises in the mismatch samples), so no measurement counts rises. The bench fails when the separable table is more than 20 ps off the direct run at code 255.

## Model

The driver is a Thevenin source behind the mean of the measured pull-down resistance (from the driver's low level) and the pull-up replica's resistance over four, with a linear edge whose 20-80% time is the mean of the driver's rise and fall. The far end carries the pull-up termination (the pull-up replica over four at the calibrated code) to VDDQ. Aggressors have a 45 ohm source, the victim's edge and 45 ohm to VDDQ at the far end. The channel netlists carry the pads' 200 fF.

The slicer's aperture enters as a Gaussian sampling function whose 10-90% width is the measured aperture, applied to the victim and crosstalk pulses. The peak-distortion eye then takes every other victim bit and every aggressor bit at its worst, on each rail, against the sampling phase from a bit's start at the receiver pad (the 50% crossing of the step response). A bit's start after the DQS crossing launched with it is `data_skew_ps`.

The bathtub adds 4 ps rms random jitter to the two edges of the eye at the slicer's threshold (trained Vref plus its offset) and counts every bit as a transition, so the BER of 1e-12 is reached 7.03 sigma inside each edge. The timing margin is twice the smaller distance from the trained sampling instant to those two points, for the worse slicer.

## Training on the model

The logic is not built yet, so the bench trains with its rules on the model's eye. Strobe training sweeps both codes together and takes the centre code of the widest passing run whose both edges lie inside the sweep. It then trims each code alone within 250 ps of that centre on its own slicer. Vref training centres the widest passing run of Vref codes at the trained strobe, where a code passes if both slicers read right with their offsets. The order is strobe at Vref code 32, Vref, then strobe again. A slicer reads right when its sampling instant lies inside the peak-distortion eye at its threshold, with no jitter.

ZQ convergence follows the calibration rule on the replica tables and the measured lower trip: one code every 4 word clocks from reset, pull-up from code 0 and then pull-down from code 35, each ending at the first code whose node reaches the lower threshold. `zq_cycles` counts every code judged in both phases, 4 word clocks each.

## Corner parameter file

The bench writes `plant.json` into its run folder with the shared keys. It adds these keys:

| Key | Contents |
|---|---|
| `slicer_offset_v` | even and odd slicer offsets |
| `slicer_aperture_ps` | 10-90% aperture of the even slicer |
| `driver` | driver levels and edges |
| `model_codes` | the codes that the bench trained on the long channel, with their flags |
| `short` | eye, window, data skew and codes on the short channel |

`eye_low_v` and `eye_high_v` are the Vref range that both slicers read right at their trained instants (each slicer's eye less its offset). `window_ps` is the intersection of both slicers' windows at the trained Vref.

## Lane comparison

`model_bench.model_eye(header, netlist, work, corner)` runs the model at a corner and returns its eye height (mV) and width (UI) on the lane's 127-bit PRBS7 (seed 0x7F, aggressors 0x15 and 0x6A), at the pad, at the trained sampling instants and Vref. `link.error_pct(model, transistors)` gives the magnitude of the difference in percent.

## Results

Figures from the model on schematic block decks, from `signoff sim signoff/cedova.toml model --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/model_corners`. The slow corner stops in the strobe deck (see the note on the strobe line at slow), so it has no figures.

| Figure | Typical | Fast |
|---|---|---|
| margin_long_ui (limit at least 0.2) | 0.239 | 0.242 |
| margin_short_ui (stretch, at least 0.3) | 0.776 | 0.693 |
| zq_cycles (stretch, at most 256) | 148 | 152 |
| pu_code / pd_code | 18 / 18 | 10 / 9 |
| long channel: dqs_code (both lines) / vref_code | 43 / 32 | 81 / 32 |
| long channel: window at the trained Vref (ps from the bit start) | 62 to 334 | 62 to 336 |
| clk_t, clk_c against the centre of their window (ps) | +33.1, +29.8 | +33.2, -20.7 |
| strobe receiver duty error (ps) | -0.4 | -0.5 |
| clk_c against clk_t less one UI, worst code (ps) | 32.6 | -150.1 |
| largest Vref step (mV) | 9.68 | 10.17 |
| comparator decision for 1 mV (ns) | 17.8 | 15.0 |
| slicer aperture (ps) | 24.9 | 20.5 |
| separable strobe table against a direct run at code 255 (ps) | 1.3 | 4.1 |
| PRBS7 eye at the trained instants, height (mV) / width (UI) | 239.8 / 0.614 | 226.9 / 0.616 |

The trained strobe instants sit about 30 ps after the centre of the window at typical. Strobe training centres the passing run in codes, and the line's steps are uneven (up to 73 ps at a coarse boundary against about 11 ps a code on average), so the centre code is not the centre in time.

The peak-distortion eye of the long channel is 123 mV high at typical, well below the 240 mV that the lane's PRBS7 pattern shows, because peak distortion sets every one of the 48 cursors of the 30 ns response at its worst.

`doc/bathtub.png` and `doc/training_trace.png` are generated by `make model-plots MODEL_RUN=build/signoff/model_corners/spec/model/typical` from the typical run above.

## Cost

CPU seconds of each deck in the runs above. Two runs shared the machine's cores, which adds a little to each.

| Deck | Typical | Slow | Fast |
|---|---|---|---|
| replicas | 8.1 | 8.3 | 13.3 |
| comparators | 4.7 | 3.4 | 3.3 |
| driver | 13.6 | 12.2 | 12.0 |
| slicers | 24.9 | 25.6 | 26.0 |
| vref | 2.8 | 3.0 | 3.3 |
| channel_long_steps | 17.3 | 17.2 | 21.7 |
| channel_short_steps | 4.4 | 4.5 | 4.7 |
| strobe | 279.9 | 275.3 | 315.7 |
| whole bench | 357 | | 401 |

The strobe deck takes three quarters of the bench. It holds about 800 MOSFETs, and each of its 17 transients runs 7 to 11 ns from the supply ramp with a 10 ps step limit.

## Mismatch samples and the planted fault

Only samples 1 and 2 of the row's eight were run, each on the clean design and on a copy with `tests/faults/slicer_input_quarter_width.patch` applied, with `signoff sim signoff/cedova.toml model --corner typical --samples 2 -j 1` (out folders `build/signoff/model_mismatch` and `build/signoff/fault_mismatch`). Samples 3 to 8 were not run.

| Run | Even offset (mV) | Odd offset (mV) | margin_long_ui |
|---|---|---|---|
| clean, nominal | -0.01 | -0.01 | 0.2392 |
| clean, sample 1 | -7.06 | 3.84 | 0.2000 |
| clean, sample 2 | -4.46 | 6.08 | 0.1990 |
| fault, nominal | 0.01 | 0.01 | 0.2612 |
| fault, sample 1 | -12.18 | 5.42 | 0.2042 |
| fault, sample 2 | -12.74 | 15.95 | 0.1953 |

The clean design already misses the mismatch row on sample 2, so the fault cannot turn it from passing to failing, and on the nominal row the fault reads a larger margin than the clean design. The quarter-width pair nearly doubles the offsets, but the margin moves more with where the strobe code lands. Strobe training centres the passing run in codes and the line's steps are uneven, which leaves the sampling instant about 30 ps from the window centre at typical. With one Vref for both slicers, the difference of their offsets moves each slicer's threshold off the eye's centre, where the long channel's peak-distortion window narrows by about 2 ps for each millivolt. Both effects are open. The matched two-line strobe path with per-line trim should remove most of the first, and the slicer offset (about 10 mV sigma against a 4 mV budget) is still open in the slicer notes.
