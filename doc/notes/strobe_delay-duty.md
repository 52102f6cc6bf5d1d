# Strobe delay: duty lost in the select tree

The first typical lane with every block on transistors made 12 errors in 134 bits although the eye
at the receiver pad was open by 224 mV. The strobe pair at the pad was high for 624 ps of each
1250 ps, but clk_t was high for only 433 ps, so clk_t sat 0.28 UI early in its bit and clk_c 0.4 UI
late in its own.

Probe runs of strobe_receiver and strobe_delay at code 0 with an 800 MHz strobe showed the receiver
output high for 621 ps and the first tap for 608 ps. The three levels of small transmission gates
then took 52, 47 and 25 ps from the high time, and the group inverter 48 ps more, because equal
0.42 um NMOS and PMOS pass a rising edge mostly through the weak PMOS. The select node also failed
to reach the rail between edges (1.52 V).

The small select's PMOS is now 1.4 um. At code 0 clk_t is high for 620 ps at typical, and 632 ps at
code 44. The balance moves with the PMOS to NMOS strength, so it is 600 ps at fast and 703 ps at
slow (same probe deck), which the slow and fast lanes still have to show they tolerate.

## Status

Each sampling clock is now the rising edge of its own receiver and line, so the duty of a line no longer places a slicer. The rebuilt line's high time over the every-code sweep is 561.8 to 643.1 ps at slow and 401.5 to 672.8 ps at fast.
