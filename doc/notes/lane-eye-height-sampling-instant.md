# Lane: eye height read at the slicers' sampling instants

The clean-clone CI run of commit a317b1e, with the latch register in the strobe lines (stopped after its lane rows), gave an eye height of 196.2 mV at slow against the 200 mV of the specification, with no error in 128 bits (220.9 and 237.1 mV at typical and fast).

## Cause

The lane read its eye height at the mid-rail rise of clk_t and clk_c. A StrongARM slicer samples later than that: the model's slicer decks at each corner bisect the data step that the slicer just resolves and place its sampling instant 27.5 and 28.8 ps after the clock's rise at typical, 36.8 and 38.3 ps at slow and 17.9 and 17.7 ps at fast (even and odd slicer). The model's strobe tables, and so its training and its own eye height, already include these offsets, so the lane measured its height at an earlier instant than the one that the model and the slicers use. At slow the lane's clocks rose 90 to 100 ps before the pad eye's best-height instant, where the height falls by about 0.6 mV a picosecond. With the latch line the trained codes moved the instants a little further from the centre than before, which took the height below 200 mV.

## Fix

The lane reads the height at each clock's rise plus its slicer's sampling instant from the model's decks at the same corner (`slicer_sampling_t_ps` and `slicer_sampling_c_ps` in the lane's output). Read again from the same waveforms of that CI run, the height is 237.6, 221.3 and 247.5 mV at typical, slow and fast, with the width and errors unchanged. The offsets come from the slicer block deck, not from the lane's own slicers, because the lane does not probe its slicers' internal nodes. The waveforms are from the lane with the output stage extracted and every other block from its schematic.
