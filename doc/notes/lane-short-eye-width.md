# Lane: eye width cut on the short channel

The first lane over the short channel, at typical, made no error in 128 bits and gave an eye height of 560.3 mV, but an eye width of 0.683 UI against 0.941 UI from the model, a width error of 37.7%.

## Cause

The lane measured the width as the run of open phases at Vref inside half a UI either side of its best-height instant. Over the long channel that instant sits in the middle of the eye. Over the short channel the levels overshoot just after each edge, so the best height lies about 115 ps after the last crossing, and the window cut the eye's far side. At the reader's pad the rising crossings at Vref spread over 46 to 84 ps of the UI and the falling ones over 85 to 125 ps, which leaves an eye of about 0.87 UI. The model follows its open run round the whole UI, so the two sides measured different things.

## Fix

`measure.eye_width` follows the open run that holds the centre up to a whole UI either side. Read again from the same waveform, the short channel's width is 0.874 UI (7.7% below the model), and the long channel's typical width stays 0.539 UI against 0.538 UI before.

Figures from `signoff sim signoff/cedova.toml lane_short --corner typical` on commit 05e1256, with the output stage extracted and every other block from its schematic, and the long channel's from the typical lane run of commit fda3a12.
