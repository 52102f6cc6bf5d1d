# Eye height at the strobe instants with a fine step

With the lane testbench's decks capped at 10 ps instead of 50 ps, the typical lane made 0 errors in
134 bits, but the eye height at the strobe instants fell from 210.0 mV to 198.0 mV, and to 192.0 mV
with the 7 ps cap, below the 200 mV limit. The height at the best instant stayed near 224.5 mV. The
static strobe runs put the code at 55 instead of 50, and training moved it to 67 and 68 instead of
64. The 50 ps step had left the strobe edges about 18 ps late, so the earlier figure rested on a
coarser waveform.

The strobes land further from the eye centre than training aimed for. This is still open. It is
expected to close with the two strobe lines, each trained on its own slicer's bits, which replace
the testbench's single code. The runs are described in Lane simulation cost.
