# Fitting the loss network

The loss of each route is carried by constant-resistance bridged-T sections behind a T line. Two
attempts failed before the present form.

## One section per line

A single section was first fitted to the whole S21 with the delay taken out. Its transfer is
45 / (45 + Z), where Z is the bridging arm, so its phase can never lag by more than 90 degrees. The
long route's internal inductance and dielectric dispersion lag by more than that above about 1.1 GHz
(85 degrees at 1 GHz, 131 degrees at 2 GHz), where the arm would need a negative resistance. The fit
missed by 1.4 dB at 100 MHz and 3.0 dB at 800 MHz.

The loss is now split into equal sections of at most about 1.5 dB at 800 MHz (six on the long
channel, two on the short one), each fitted to its share of the loss and phase. The cascade is
within 0.009 of the line's S21 below 4 GHz on the long channel and within 0.017 on the short one.

## Path to ground at DC

The next fit had a series resistor in the bridging arm to carry the line's DC resistance. The dual
shunt arm then held a resistor to ground of 45^2 / R, about 3.5 kohm in each of the six sections.
The six leaks in parallel came to about 585 ohm. The lane's receive-level run read 1.734 V for a one
and 0.899 V for a zero, where the line's series resistance alone gives 1.800 V and 0.965 V, and at
the line's average level the leak would have drawn about 3.5 mW (about 2 pJ a bit) from the driver
and termination supplies.

The bridging arm now has no series resistor, so the shunt arm has no DC path. The DC resistance of
the route (7 ohm long, 3 ohm short) is placed as two series resistors, one at each end of the line,
and the sections are fitted to the rest. The receive-level run of the typical lane then read
1.800 V and 0.964 V. The two resistors give the netlist an S11 of -24.8 dB at low frequency on the
long channel, which is less than the RLGC line's own (-17.7 dB).
