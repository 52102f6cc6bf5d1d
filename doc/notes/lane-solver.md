# Lane matrix solver

ngspice's `rusage all` on the first 5 ns of the typical lane (405 time points, 1441 iterations)
showed the default sparse solver spending 24 s factoring and 18 s solving against 53 s loading the
devices, 102 s of transient in all. The same run with `option klu` factored in 4.5 s and solved in
1.5 s, and its transient took 50 s. Time points and iterations were the same in both runs.

An earlier trial of KLU on one transmit path changed its time by less than 10%, because a single
path's matrix is small and the device load dominates. The lane deck now sets `option klu`. The
small block decks keep the default solver.
