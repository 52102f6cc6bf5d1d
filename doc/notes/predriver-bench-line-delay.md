# Predriver bench: line delay on the source's breakpoint grid

With the predriver bench loaded by 200 fF and a 45 ohm line of 4 ns, the first run stopped at 8.475 ns at every corner with "timestep too small".

## Cause

A lossless line carries each breakpoint of its input to the other end one delay later. With a delay of exactly 4 ns, those carried breakpoints fell on the 25 ps grid of the bench's PWL sources, and a carried breakpoint and a source breakpoint a rounding error apart left ngspice a step it could not take.

## Fix

The line's delay is 3.9979 ns, the long channel's flight time, which lies off the source grid. The far end's reflection of the first edge still returns after the levels and edges are read. Figures with this line are in Predriver: break before make and matched pad delays, section On the lane's load (`signoff sim` at each corner, schematic).
