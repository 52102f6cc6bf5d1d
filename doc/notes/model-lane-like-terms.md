# Model: compared with the lane on like terms

The lane rows model_eye_height and model_eye_width compared the lane with the model's eye at the model's own training, while the lane ran the codes that the logic trained. At typical and fast the model had trained Vref code 34 and the logic 35, and at 35 the model's width is 0.613 UI, not 0.586 UI. The width error was 7.65% where the like-for-like figure is 12.65%. Width was also found around the best phase at the pad on both sides, so the strobe path never entered it, and a model strobe table 100 ps off would have moved no lane figure but the height.

## Fix

The lane bench evaluates the model at the logic's codes (dqs_code_t, dqs_code_c and vref_code, from the codes file that the lane runs) on the lane's own burst, at the pad, over the same compared bits. Both sides take a slicer's sampling instant as its clock's mid-rail rise plus the slicer's sampling delay from the model's slicer replay deck, which the model's strobe tables already include.

Each side then places its instants in its own eye. The eye's middle is the middle of the open run at Vref that holds the bit centre (`measure.eye_run` on the lane's pad, `link.prbs_eye` on the model's burst), and each slicer's offset is the mean signed distance of its instants from that middle (`measure.offset_from_centre`). The lane prints `lane_sampling_offset_t_ps` and `_c_ps`, the model's `model_sampling_offset_t_ps` and `_c_ps`, and `sampling_offset_ps` is the lane's minus the model's for the slicer where they differ most, with its sign.

The magnitudes stay under the locked names `height_error_pct` and `width_error_pct`. The signed errors print as `height_error_signed_pct` and `width_error_signed_pct`, positive where the model reads high, and the project rows hold them from -20 to 20%. The rows `lane_sampling_offset` and `lane_short_sampling_offset` hold the difference within 50 ps. A model strobe table 100 ps off trains the logic to a code whose real instant lies 100 ps from the model's, so the difference moves by 100 ps and breaks the bound.

## Figures before the transmit terms

The waveforms of the clean-clone CI run of commit 91e6347 were read again with this comparison, against the model of that commit at each corner (the output stage extracted, every other block schematic). The model's width is at the logic's Vref.

| Channel, corner | lane width (UI) | model width (UI) | width error, signed (%) | height error, signed (%) | sampling offset, lane minus model (ps) |
|---|---|---|---|---|---|
| long, typical | 0.544 | 0.613 | 12.65 | 0.74 | 4.0 |
| long, slow | 0.512 | 0.590 | 15.31 | -4.48 | 16.7 |
| long, fast | 0.560 | 0.613 | 9.43 | 2.19 | 3.7 |
| short, typical | 0.878 | 0.939 | 6.92 | 2.51 | -8.0 |
| short, slow | 0.877 | 0.941 | 7.30 | 2.68 | -15.1 |
| short, fast | 0.891 | 0.939 | 5.39 | 2.83 | -10.2 |

Every model width was wider than the lane's, by 0.053 to 0.078 UI on the long channel. The figures after the transmit terms are in the note Model: transmit and strobe timing in the margin.
