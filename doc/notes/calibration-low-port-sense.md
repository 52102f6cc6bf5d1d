# Calibration: the lower comparator's port wired inverted

The slice's calibration part instanced its lower comparator with the outputs swapped, so the port `zq_low` was the comparator's `outn`, high while the selected node lay below the lower threshold. The logic and the port tables take `zq_low` as the node at or above that threshold. On the transistors at typical, with 180 ohm on ZQ, `zq_low` read 1.8 V at pull-up code 0 (node 0.6915 V against 0.8910 V) and 0 V from code 18 up. It also read high while the part was disabled.

The logic therefore saw every phase land at its first read and applied pull-up code 0 and pull-down code 35 after 12 word clocks, with no flag. A ZQ pin shorted to VSS landed the same way, with no `pu_fail`.

No testbench caught it. The calibration testbench built its own deck of replicas, reference and comparators and read each comparator's `outp`, the logic bench closed its loop on a plant with the documented sense, and the lane leaves the calibration part out.

Fix: `zq_low` is the lower comparator's `outp`, as for `zq_high`. The `slice_calibration` bench now sweeps `dq_calibration` on the slice's own instance line over every pull-up code, runs the logic in Icarus on those port levels, sweeps the pull-down phase at the pull-up code that the logic landed on, and runs the logic again on both phases. It judges the landed codes with the impedance and return-loss measurements, and a ZQ pin shorted to VSS must end at code 35 with `pu_fail`. Before the fix it read codes 0 and 35 at typical, 33.6 ohm pull-down, 72.6 ohm pull-up and 10.8 dB return loss, and the shorted pin landed code 0 with no flag.

A first version swept the pull-down phase at all 36 pull-up codes. At fast, sweeps that pass close to a comparator's trip needed gmin and source stepping and took 3 to 4 minutes each, so the bench ran past its 20 minutes. Sweeping only the landed row keeps one crossing a phase.

Even one row took 233 CPU s for the pull-up sweep alone at fast and -40 C, because every operating point failed Newton, gmin stepping and source stepping before ngspice's transient operating point found it. The deck now sets `optran 0 0 0 100n 10u 0`, which goes to the transient operating point at once: 36 CPU s for that sweep, with the same codes and figures at typical as the plain sweeps.
