# Strobe delay stalls at the slow corner

At the slow corner the delay line's output stopped toggling about 13 ns into the every-code sweep,
after six codes, while its input kept running. The slow-corner lane showed the same thing at a static
code: the receiving slice's delayed strobe rose three times after the preamble arrived and then stayed
low, so the divide-by-4 never produced rx_clk and no word was compared.

## Cause

The first three select levels used 0.42 um PMOS beside 0.42 um NMOS, so a rising tap edge passed the
top of its swing through a PMOS of about 10 kohm at slow. A short run at codes 0 to 5 measured 815 ps
from the strobe's rising edge to the select output against 464 ps for the falling edge, so fine1 was
high for only about 250 ps of each 1.25 ns period. Each fine load switched on shortened that pulse,
and once five were on, fine2 no longer crossed half the supply. The register pulse is made from fine1
and out_c, so the code then stayed where it was.

## Fix so far

The small select's PMOS is now 1.4 um (Strobe delay: duty lost in the select tree). At slow the
every-code sweep now runs to code 98 before the output stops, against code 6 before.

A register without the pulse was also tried, with latches open while the select output is high and
Gray latches that drive both stored nodes. It toggled through all 256 codes at every corner, but its
timing needed a skewed first tap, and clk_t was then high for 557 to 573 ps at typical and 437 to
472 ps at slow, against 625 ps. That duty error would move one slicer of the pair off the eye centre,
so it was not taken. A register without the pulse on balanced taps is the next step.

## Status

The rebuilt line (Strobe delay line) runs through all 256 codes at slow in the every-code testbench, with every output pulse at least 561.8 ps wide.
