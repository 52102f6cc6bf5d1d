# Calibration transient step

The calibration transients first used a 50 ps print step, which ngspice also takes as its largest time step, so the two phases of 400 ns took three minutes at typical. With a 0.5 ns step the run takes about 40 s, and the node voltages read at the end of each code step agree with the 50 ps run within 0.05 mV, and every comparator decision is the same.
