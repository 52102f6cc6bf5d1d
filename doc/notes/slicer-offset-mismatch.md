# Slicer: offset with mismatch above budget

With the kit's mismatch switched on (eight fixed seeds at the typical corner, the slicer testbench's bisection), the offset ranges from about -15 mV to +12 mV, a sigma near 10 mV against the specification's 4 mV. The input pair alone accounts for 2.7 mV (W*L of 3 um2 at 3.36 mV um), so most of the spread must come from the cross-coupled pairs, which are 3 um by 0.15 um (about 8.7 mV threshold sigma per pmos). Their contribution has not yet been separated by simulation. Longer latch devices (L 0.3 had been tried for matching) cost about 100 ps of regeneration at 5 mV, and a longer or wider input pair costs aperture, so the fix is still open: the next step is to measure each pair's share with mismatch on one pair at a time and then trade latch length against the aperture budget.

## Eight seeds, and wider latch devices

Rerun with `signoff sim ... slicer --samples 8` at the typical corner (schematic), the offsets of the eight seeds are -10.4 to +4.8 mV, 6.6 mV rms (mean -4.5 mV, sigma 5.2 mV) against the 4 mV budget. Aperture stays at 23.3 to 23.7 ps and the 5 mV resolve time at 291 to 301 ps over the same samples.

Doubling the four cross-coupled devices to 6 um lowers this to 5.4 mV rms (mean -4.0 mV, sigma 3.8 mV), still above budget. The wider latch loads the input pair's drains, and the aperture at slow grew from 29.3 ps to 31.9 ps. A 16 um tail brings it back to 29.9 ps, but it adds about 5 fF to each strobe line's load, which moves the strobe delay line's timing. Neither change is kept. The input pair alone contributes 2.7 mV, so the remaining budget leaves the latch about 3 mV, and a larger input pair costs aperture directly. The offset stays open.
