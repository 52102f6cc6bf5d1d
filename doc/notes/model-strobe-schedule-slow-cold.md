# Model: strobe run schedule at ss and -40 C

The model bench at the crossing slow_cold (ss, 1.71 V, -40 C), `signoff sim signoff/cedova.toml model --corner slow --at temp=-40 --samples 0` on commit 48c95af, stopped in its strobe run with `line t, code 8: select level g0 moves while the edge passes the select (14.302 ns)`. The lane bench at that crossing runs the same model first, so it cannot run there either. Typical, slow and fast, and the crossing fast_hot_low_supply, pass.

## Cause

The strobe run sets one code a strobe edge on both lines, 360 ps before its DQS crossing (Model: strobe run schedule with the latch register), and checks that no fine or select line moves while an edge passes. Code 8 is the first code on the second coarse tap, so its select level changes. At ss and -40 C the latches, open under reset, and the select decode are slower than at any locked corner, and the select level g0 was still moving when code 8's edge reached the tap below the selected one. The window between one edge leaving the line and the next entering it is about 0.2 ns at the locked corners.

## Fix

Not made yet. Setting codes earlier failed at slow, where the fine lines then moved while the previous edge was still in the fine stage, so the schedule needs more room between codes, for example a code every second strobe period, which lengthens the strobe run. The item stands in `signoff/pending` under `crossed_not_run`.
