# Slicer: residual after trim through the pad

The model's mismatch runs of the clean-clone CI of commit df946c1 (typical, eight fixed seeds, schematic) left a threshold through the pad of at most 0.90 mV at the landed trim code in seven seeds, and 1.050 mV at seed 8, on clk_c's slicer over the long channel (landed code 37). The budget is one step, 1 mV.

The trim lands where the slicer's decision flips with both inputs on Vref through the select, while data reaches the slicer through the pad's transmission gate. The select's own devices carry mismatch too, so the threshold seen through the pad can differ from the balance seen through the select by a fraction of a step, and the residual is up to one step plus that difference. Without mismatch both paths put the flip between codes 31 and 32 at every corner (slicer bench, commit a057041).

Not fixed yet. A trim that lands on the nearer of the two codes about the flip, or a select whose devices are large enough to match within a tenth of a step, would each take the residual back within one step. The row `slicer_trim_residual_mismatch` is listed in `signoff/pending`.
