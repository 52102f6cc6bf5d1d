# Output stage: switch share at ss, 125 C, low resistors

The leg switches were sized to 8% of a leg at typical, which keeps them under 10% at the named corners (9.5% for the pull-down at slow). At ss, 1.71 V, 125 C with low resistors the resistor is at its smallest and the switch at its largest, and `benches/output_stage_impedance.sp` (schematic, code 18) gives a switch share of 12.5% for the pull-down leg and 10.3% for the pull-up leg, both above the 10% budget. The impedance at code 18 is then 42.4 ohm (pull-down) and 41.4 ohm (pull-up), which calibration corrects.

This is still open. Widening the NMOS switch from 9.4 um to about 12.4 um would bring the pull-down share to about 9.6% there, and the resistor would then have to grow from l = 4.9 um to about 5.03 um to hold 45 ohm within 1% at typical. That cannot be done in the output stage alone, for two reasons:

- The pull-down replica copies the leg with four of the same resistors and switch devices of the array's finger width. If only the array changes, the array moves against its replica by about 1.2% at that corner (hand estimate), against a tracking budget of 0.5%. The replica must change with it.
- The wider switch adds about 30% to the gate load of each pull-down group, and the pad's falling edge at slow is already 79.8 ps against 80 ps. The predriver's pull-down groups must be scaled up by the same factor, with the pad edges and the energy measured again.

The pull-up share (10.3%) needs the same treatment with the PMOS switch and the pull-up replica.
