# Slicer: sensitivity runs that stopped on the read instant

The lane at the crossing slow_cold (ss, 1.71 V, -40 C), `signoff sim signoff/cedova.toml lane --corner slow --at temp=-40` on commit 0490124, stopped in the model's slicer deck with ngspice's "Timestep too small" before any lane deck ran. The same happened over the short channel. The deck had passed at typical, slow and fast.

## Cause

Each transient of the sensitivity search stopped exactly on its read instant, 500 ps after the clock's measured mid-rail rise, and read the outputs at the run's last point. That instant lies off the 1 ps grid, and at ss and -40 C two of the twelve runs failed on their last step, 1.25e-24 s long, at that instant. A first fix that stopped 25 ps after the read instant, again off the grid, failed in seven runs the same way. The figures that the failed runs left were the same as those of a clean run.

## Fix

Every run of the search now stops at 2.45 ns, on the grid and while the clock is still high, and reads both outputs at the read instant by interpolation (`meas ... find ... at`). `blocks.slicers` raises if the read instant falls after that stop. At slow_cold the deck now runs clean and gives a sensitivity of 0.671 mV, and at typical, slow and fast it gives the same figures as before (1.09 uV, 62.9 uV and 1.09 uV, aperture 24.9, 30.8 and 20.5 ps), from the slicer deck alone on the schematic netlists of those runs.
