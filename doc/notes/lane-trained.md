# Lane on the codes that the logic trains

The lane testbench runs the model's block decks at its corner, writes the corner parameter file, trains the logic in Icarus on it (`tb/train.py`) and simulates the transistor lane at the calibration, Vref and strobe codes that the logic found. It no longer steps the replicas, runs static strobe runs or a training run of the lane, and it takes the model's eye on the lane's PRBS7 from the same block decks.

The first run of this kind, at typical with the model's strobe taken from a step response, sampled about 256 ps early and made 1 error in 128 bits (Lane: strobe codes trained on the model sample early). With the running strobe's crossing in the model and Vref held at its DAC level until the reset release (Lane: Vref droop at the start of the run), the lane reads every bit at all three corners.

## Results

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| pu_code / pd_code | 18 / 18 | 27 / 29 | 10 / 9 |
| vref_code | 35 | 34 | 35 |
| dqs_code_t / dqs_code_c | 70 / 70 | 76 / 76 | 35 / 35 |
| errors / bits | 0 / 128 | 0 / 128 | 0 / 127 |
| eye height at the strobe instants (mV) | 237.1 | 219.6 | 258.6 |
| eye height at the best instant (mV) | 312.8 | 297.2 | 326.3 |
| eye width at the mean Vref (UI) | 0.658 | 0.621 | 0.677 |
| model eye height / width on the same PRBS7 | 258.2 mV / 0.669 UI | 242.6 mV / 0.670 UI | 273.4 mV / 0.669 UI |
| height / width error of the model (%) | 8.89 / 1.70 | 10.49 / 7.99 | 5.71 / 1.18 |
| energy per data bit (pJ) | 19.62 | 18.93 | 20.53 |
| CPU s of the whole testbench | 2533.5 | 2400.5 | 2660.5 |

Figures from `signoff sim signoff/cedova.toml lane --corner CORNER` on commit 3b58b6b, schematic with estimated wire loads, the three corners run side by side with other simulations on 8 cores. Each run compares 127 or 128 PRBS7 bits, which proves no low error rate.

The trained strobe instants sit between the model's window centre and the transistor eye's best instant, so the height at the strobe instants is 60 to 80 mV below the best-instant height. The model's peak-distortion window centres about 80 ps earlier than the instant of largest opening on transistors, whose eye is not symmetric in time on the 0.7 m route.

The words were still aligned by the testbench's own search in these runs (Lane: words still aligned by the testbench).
