# Lane on the codes that the logic trains

The lane testbench runs the model's block decks at its corner, writes the corner parameter file, trains the logic in Icarus on it (`tb/train.py`) and simulates the transistor lane at the calibration, Vref and strobe codes that the logic found. It no longer steps the replicas, runs static strobe runs or a training run of the lane, and it takes the model's eye on the lane's PRBS7 from the same block decks.

The first run of this kind, at typical with the model's strobe taken from a step response, sampled about 256 ps early and made 1 error in 128 bits (Lane: strobe codes trained on the model sample early). With the running strobe's crossing in the model and Vref held at its DAC level until the reset release (Lane: Vref droop at the start of the run), the lane reads every bit at all three corners.

## Results

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| pu_code / pd_code | 18 / 18 | 27 / 29 | 10 / 9 |
| vref_code | 35 | 34 | 35 |
| dqs_code_t / dqs_code_c | 70 / 71 | 129 / 130 | 35 / 35 |
| bit_slip | 0 | 14 | 1 |
| errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the strobe instants (mV) | 227.2 | 203.4 | 239.7 |
| eye height at the best instant (mV) | 270.7 | 255.2 | 286.2 |
| eye width at the mean Vref (UI) | 0.562 | 0.528 | 0.576 |
| model eye height / width on the same burst | 241.1 mV / 0.586 UI | 223.2 mV / 0.590 UI | 253.3 mV / 0.586 UI |
| height / width error of the model (%) | 6.12 / 4.27 | 9.74 / 11.82 | 5.67 / 1.67 |
| energy per data bit (pJ) | 19.80 | 19.13 | 20.70 |
| CPU s of the whole testbench | 1680.4 | 1699.8 | 1819.7 |

Figures from `signoff sim signoff/cedova.toml lane --corner CORNER` on commit 82b18d7, schematic with estimated wire loads, the three corners run side by side with other simulations on 8 cores. The lane sends the logic's read burst and compares 128 PRBS7 bits at the logic's bit slip, which proves no low error rate. The model's eye comes from the same burst after a settled span of ones, as the lane sends it.

The trained strobe instants sit on the middle between the data crossings at the pad, where the model's peak-distortion window centres, while the transistor eye is highest about 90 ps later on the 0.7 m route. The height at the strobe instants is therefore 43 to 52 mV below the best-instant height, and at slow it is 3.4 mV above the 200 mV limit. At slow the joint sweep now centres on the window at codes 129 and 130, one UI later than the window at 76 that an earlier table chose.
