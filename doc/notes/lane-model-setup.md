# Lane model set-up and memory

The first transistor lanes ran for more than 50 CPU minutes, and two of three were killed by the
kernel for want of memory, each ngspice holding about 6.8 GB. The kit defines the binned models of
each MOSFET inside its subcircuit, so ngspice copies the whole set of bins for every instance. A chain
of inverters took 30 s and 1.0 GB for 1,000 MOSFETs, 92 s and 2.1 GB for 2,000, and 376 s and 4.1 GB
for 4,000, so the set-up grows with the square of the device count. The two slices hold about 5,900.

The lane deck now runs with `set ngbehavior=hsa` in a `.spiceinit` of its run folder. On the
2,000-MOSFET chain this cut the time from 92 s to 16 s. On a transmit path it moved no pad edge by
more than 1 ps. The lane's set-up still takes about 10 minutes and 6 GB, so no more than three lanes
can run side by side in 24 GB.

The lane deck now holds only the parts that move during a write, about 4,000 MOSFETs, and its
expansion takes about 5 minutes and 3.8 GB (Parts of the slices in the lane deck).

The lane testbench now writes `set ngbehavior=hsa` and `set skywaterpdk` into the `.spiceinit` of
every deck it runs, the calibration decks included, so that the blocks are measured with the same
models as the lane. With skywaterpdk the set-up of the first lane's deck at typical fell from about
250 s to about 140 s with identical edges, and the lane deck with held reader predrivers sets up in
about 80 s (Lane simulation cost).
