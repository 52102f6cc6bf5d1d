# CI: past its two-hour limit

The clean-clone CI of commit 1337a16 took 6598 s on this machine, and on the CI machine the same commits did not finish within CI's 7200 s. The slice's rows took 4568 s of it and its five faults 1879 s.

## Cause

Two parts of the run waited on one core while others stood idle.

- The short channel's lane was a bench of its own, `lane_short`, whose rows were listed last among the project's rows. `signoff run` started its three runs only after every block bench had started, and each then ran the model's block decks again (about 620 CPU s) before its lane transient, alone at the end of the row phase.
- Each fault reruns its row at three corners with one core (eight cores shared by five faults). The model bench ran its 14 decks one after the other, so the Vref ladder fault, whose row is the model's timing margin, took about 1900 s.

## Fix

- The `lane` bench runs the long channel and then the short one, on one run of the model's block decks. The short channel's figures print as `short_NAME`, and its files go in the run folder's `short/`. Each corner now holds one lane slot from its first lane deck to its last, so the three corners never wait for a slot, and the model's decks run three times fewer.
- The model bench runs the slicer deck beside the chain from the replicas to the strobe lines, and the two channels' trims side by side. Every deck is the same, and the model bench at typical, serial and then side by side on the same corner files, printed the same 46 figures apart from the CPU times. Its wall time at typical went from about 620 s to 354 s.
- Each deck's CPU time is read from its own ngspice process (`wait4`), because the children's total of the Python process mixes decks that run side by side.
- The slice's calibration bench takes the pull-up phase of its first port sweep into the second, which sweeps only the pull-down phase. The slice_calibration bench at typical still lands codes 18/18 and reads 45.454 and 45.516 ohm and 17.552 dB.

A first clean-clone CI with the model decks side by side and the `lane_short` rows moved to the front of the project's rows (commit 77bfd22) still started the short lanes after about 1900 s, because the rows of the specification's lock come first, and its last short lane ended after about 4300 s.

The clean-clone CI of commit 99dd6ed, with both changes, took 5382 s: 3698 s on the rows and 1496 s on the faults. Its rows met and missed as before (53 of 57, the four misses pending), and the short channel's eye heights at typical, slow and fast (578.3, 557.5 and 603.4 mV) are those of the separate bench.
