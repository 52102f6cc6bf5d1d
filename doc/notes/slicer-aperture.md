# Slicer: aperture against input length

An input pair of 8 um by 0.5 um met the offset budget with margin but gave a 63 ps aperture at the typical corner, because its drains and the latch nodes discharge slowly at gm/ID near 10 and an ft of about 5 GHz. A longer tail device did not help. The pair is now 20 um by 0.15 um (W*L of 3 um2, 3.9 mV threshold sigma for the pair by the kit's figure at L 0.15) with a 12 um tail, which gives 23 ps at typical and 29 ps at slow.

The aperture figure is the distance between the 10 % and 90 % instants of the sampling function. A step of 20 mV across the threshold is moved in time, and the instant where the decision flips is found by bisection. A step from -18 to +2 mV flips where 10 % of the weight lies before it, and a step from -2 to +18 mV where 90 % does. A 4 mV step gave wider and corner-dependent results, because the floating tail node carries a memory of the input from before the edge, so the 20 mV step is kept.
