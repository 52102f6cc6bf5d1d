# Logic bench: comparator decision never applied

At the fast corner the model measured a comparator decision time of 14.7985 ns. The logic's training then flagged both calibration phases and pinned the codes at 35 and 0, although the replica curves cross the lower threshold at codes 10 and 9.

The cause was in the testbench harness, not the logic. The harness woke the comparators at the input change plus the decision time rounded to whole picoseconds (14798 ps). The plant's comparator held its decision until the exact time (14798.5 ps), so at the wake-up the old decision was kept and no later wake-up came.

The wake-up is now rounded up (`math.ceil`). `tests/test_train.py` trains on the fast corner file with 14.7985 ns and 14.0 ns and fails with the old rounding.
