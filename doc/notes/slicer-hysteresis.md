# Slicer: memory of the last decision

The first slicer drove its NAND set-reset latch straight from the StrongARM nodes xn and xp. The gate capacitance that a NAND input presents depends on the latch state, so the node on the side of the last decision was lighter and fell first again, and a 5 mV input could not turn the decision over. Two inverters now sit between the StrongARM and the latch. The first switches well below 1 V, because both nodes dip to about 1 V during evaluation and a balanced inverter toggled on both sides.

A second memory came from precharge devices of 1 um, which left tens of millivolts on the input pair's drains after 575 ps at the slow corner. The aperture search then saw a 2 mV step up to 250 ps before the edge ignored. The precharge devices are now 2 um.
