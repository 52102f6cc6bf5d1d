# Model: planted circuit faults

The model bench must catch a circuit slip that moves one of its rows. The first planted fault, the
slicers' input pair at a quarter of its width, is not caught, and a second one, a pull-down leg
resistor drawn too long, is.

## Slicer input pair at a quarter width

On a patched copy the timing margin reads 0.459, 0.414 and 0.449 UI at typical, slow and fast
(model), against 0.452, 0.441 and 0.458 UI clean. Without mismatch the narrow pair has no offset,
and its measured aperture is even 1 ps shorter (23.4 ps against 24.9 ps at typical), because the
input capacitance falls with the width. The slower regeneration only shows near the threshold, and
Vref and strobe training place the sampling point far from it. The case stays in as a listed miss
in `signoff/pending`.

## Strobe delay mapping slips

Two code bits crossed at the strobe delay's register, or a Gray bit taken straight from the binary
code, make the line's delay non-monotonic, and the logic's training then centres on the wrong run of
codes. On the tables of the clean model runs, with the codes permuted in Python, the margin falls to
between -1.0 and 0.17 UI at typical or slow for several such slips. The model's strobe run cannot
report such a line, though. It checks every select and fine level against the code that it sets and
stops with an error when one is wrong, and a bench that stops catches nothing. A fine load drawn at
L = 8.4 um in place of 0.84 um was also run: at typical the margin was 0.449 UI, and at slow the
strobe run stopped because the register write then reaches the select while the edge passes.

## Pull-down leg resistor drawn 14.9 um long

The ZQ replicas are cells of their own, so a slip in the output stage's pull-down leg is not
calibrated out. The leg resistor at 14.9 um in place of 4.9 um raises the writer's pull-down to about
110 ohm at the calibrated code, and the model's source to 78.8 ohm at typical and 76.4 ohm at slow.

| Figure | Typical | Slow |
|---|---|---|
| eye at the trained sampling instants, clean (V) | 1.289 to 1.474 | 1.225 to 1.397 |
| eye at its widest point, fault (V) | 1.415 to 1.564 | 1.338 to 1.481 |
| middle Vref code, where training starts (V) | 1.355 | 1.287 |
| timing margin, fault (UI) | 0.426 | -1.000 |

At slow the whole eye lies above the middle Vref code, so the first strobe sweep finds no window and
training fails. The timing margin row catches the fault there. At typical the eye still holds the
middle code and training recovers.

The model drives its channel from one source whose resistance is the mean of the pull-down and the
pull-up, which is exact only while the two match, as calibration keeps them. With a lone weak
pull-down the DC divider puts the low level at about 0.71 of VDDQ (112 ohm against 45 ohm of
termination), where the model's mean source gives about 0.64, so the eye on transistors would be
smaller still. The patched lane was not run.

Note that the clean slow eye's lower edge is only 62 mV below the middle Vref code, so a training
start at the middle code depends on the pull-down's accuracy. The impedance rows, once built, bound
it.

Figures from `signoff sim signoff/cedova.toml model --corner CORNER --samples 0` on a copy of commit
4f18994 with `tests/faults/pulldown_leg_resistor_length.patch` applied (model from the schematic
block decks). The fast corner of the patched copy was not run here. The permuted-table figures come
from the model's training and margin functions applied in Python to the strobe tables of the
clean-clone CI run of the same commit.
