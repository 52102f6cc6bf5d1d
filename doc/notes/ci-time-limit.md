# CI: past its two-hour limit

The clean-clone CI of commit 1337a16 took 6598 s on this machine, and on the CI machine the same commits did not finish within CI's 7200 s. The slice's rows took 4568 s of it and its five faults 1879 s.

## Cause

Two parts of the run waited on one core while others stood idle.

- The short channel's lane rows were listed last among the project's rows, so `signoff run` started the three `lane_short` runs only after every block bench had started. Their model decks and lane transients, about 2000 CPU s a corner, then ran alone at the end of the row phase.
- Each fault reruns its row at three corners with one core (eight cores shared by five faults). The model bench ran its 14 decks one after the other, about 620 CPU s a corner, so the Vref ladder fault, whose row is the model's timing margin, took about 1900 s.

## Fix

- The short channel's lane rows now come first among the project's rows, so its lanes start right after the rows of the specification's lock.
- The model bench runs the slicer deck beside the chain from the replicas to the strobe lines, and the two channels' trims side by side. Every deck is the same, and the figures of `signoff sim signoff/cedova.toml model --corner typical` before the change and of the bench run alone after it agree in every printed figure (46 of them) except the CPU times. Its wall time at typical went from about 620 s to 354 s.
- Each deck's CPU time is now read from its own ngspice process (`wait4`), because the children's total of the Python process mixes decks that run side by side.
- The slice's calibration bench takes the pull-up phase of its first port sweep into the second, which sweeps only the pull-down phase. The slice_calibration bench at typical still lands codes 18/18 and reads 45.454 and 45.516 ohm and 17.552 dB.

A model of the schedule (eight cores, three lane slots, each run's CPU time from the typical runs above, scaled by 1.1 at slow and 1.2 at fast) gives 4642 s for the row phase as it was, close to the 4568 s measured, and 3950 s with both changes. That is a model of the schedule and not a run.
