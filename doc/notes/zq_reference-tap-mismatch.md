# Reference ladder: tap mismatch

The ladder was built from 8 um by 3.6 um res_high_po units. With the kit's mismatch on (30 fixed-seed samples at the typical corner, `benches/zq_reference.sp` on the schematic), the lower tap moved with a sigma of 0.60 mV, so its 3 sigma error was 1.8 mV against the 1 mV budget. The ratio of the two halves of the ladder sets each tap, so the error falls with the square root of the unit area and is the same at every corner.

Each unit is now 18 um by 8.1 um, five times the area with the same number of squares. The same 30 samples give a sigma of 0.24 mV on the lower tap and 0.23 mV on the upper one, a 3 sigma error of 0.72 mV, and the largest error of any sample is 0.72 mV. The larger units add capacitance, so the taps settle to 0.2 mV in 18.9 ns at typical after zq_en rises (13.9 ns before) and 22.4 ns at slow. The ladder draws 554 uA at typical against 538 uA before, because the wider heads are a smaller part of each unit.

The systematic error is unchanged: the taps are a ratio of VDDQ, 0.5% either side of the middle, so at 1.71 V the lower tap sits 0.53 mV above VDDQ/2 - 9 mV and at 1.89 V 0.66 mV below it. In the pull-down landing this error cancels, because both phases are judged at the same tap.
