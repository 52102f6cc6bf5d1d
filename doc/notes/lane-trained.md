# Lane runs with the two strobe lines

The lane receives with two matched strobe paths, one from each DQS crossing, and each line takes its own code (`dqs_code_t`, `dqs_code_c`). Two ways of finding the codes were run at typical on the schematic with estimated wire loads, nothing extracted:

- **Trained on the model.** The lane bench runs the model's block decks at its corner, writes the corner parameter file, runs `tb/train.py` on it and simulates the lane at the codes that the logic found. This is the bench on branch `lane-trained`.
- **Stand-in codes.** The lane bench finds its own codes: the replicas stepped by the calibration rule, Vref from the DC levels, a strobe code from static runs, then a short training run of the lane that moves each line onto the centre of the eye. This is the bench on `integrate`.

## Results at typical

| Figure | Trained on the model | Codes moved by the measured phase |
|---|---|---|
| commit | 2c41a45 | 36451e3 |
| run | `signoff sim signoff/cedova.toml lane --corner typical` | `lane_bench.run_lane` from Python, outside signoff |
| pu_code / pd_code | 18 / 18 | 18 / 18 |
| vref_code | 35 | 35 |
| dqs_code_t / dqs_code_c | 53 / 53 | 82 / 82 |
| errors | 1 | 0 |
| bits compared | 128 | 136 |
| eye height at the strobe instants (mV) | 86.9 | 311.0 |
| eye height at the best instant (mV) | 313.7 | 312.7 |
| eye width at the mean Vref (UI) | 0.448 | 0.438 |
| energy per data bit (pJ) | 20.03 | 19.61 |
| model eye on the lane's PRBS7, height / width | 258.9 mV / 0.669 UI | not run |
| CPU s | not printed (the bench stopped before) | 1340.5 (lane deck alone) |

The trained run printed an eye height of -583.6 mV and a width of 0 and then stopped, because the eye search covered delays of 0 to 4 ns and the 0.7 m route puts the eye centre 4.68 ns after launch. The figures in the table were read again from its waveform with the search extended to 8 ns, which is now the bench's range. Its failure is described in the note on the strobe placement of the model-trained codes. The second column is the same lane at the same calibration and Vref, with both strobe codes moved by the phase error that the trained run showed (0.411 UI and 0.417 UI late) on the model's delay tables, which agree with the lane's strobe path within 2.5 ps. The model bench alone at typical (`signoff sim signoff/cedova.toml model --corner typical --samples 0`, commit 2c41a45) gave a timing margin of 0.455 UI on the long channel, 148 word clocks of calibration and 918 CPU s, of which the strobe deck took 831 s.

The moved codes put both clocks at the eye's best instant, which shows that the two lines, once placed on the transistor eye, meet the typical rows. Both runs aligned the received words by the testbench's own search, not by the logic's bit slip. The stand-in bench on `integrate` (commit c9260f7) had not finished its typical run when these notes were written, and the slow and fast lanes were not run.
