# Slicer: offset with mismatch above budget

With the kit's mismatch switched on (eight fixed seeds at the typical corner, the slicer testbench's bisection), the offset ranges from about -15 mV to +12 mV, a sigma near 10 mV against the specification's 4 mV. The input pair alone accounts for 2.7 mV (W*L of 3 um2 at 3.36 mV um), so most of the spread must come from the cross-coupled pairs, which are 3 um by 0.15 um (about 8.7 mV threshold sigma per pmos). Their contribution has not yet been separated by simulation. Longer latch devices (L 0.3 had been tried for matching) cost about 100 ps of regeneration at 5 mV, and a longer or wider input pair costs aperture, so the fix is still open: the next step is to measure each pair's share with mismatch on one pair at a time and then trade latch length against the aperture budget.
