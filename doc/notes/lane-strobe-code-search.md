# Strobe code search cost

The lane testbench first measured the strobe path at every fourth code in one transient, stepping the
code on a running 800 MHz strobe, three periods a code (240 ns). With the delay line on transistors
this took more than 8 CPU minutes, longer than the lane itself was meant to take, and the delay of a
line longer than one strobe period had to be unwrapped from edge to edge.

The testbench now runs the strobe path at one static code a run, with a 125 MHz strobe, so that every
output edge belongs to the input edge just before it. It measures codes 0 and 255, interpolates the
code for the first mid-bit delay, and refines it with one or two more runs. Four or five short runs
replace the sweep.

A 250 MHz strobe was tried first. At the slow corner the delay at code 255 is longer than its 4 ns
period, so the output edge after the last input edge belonged to the one before, and code 255 read
shorter than code 0. The strobe is now 125 MHz.
