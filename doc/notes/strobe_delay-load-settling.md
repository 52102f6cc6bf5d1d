# Strobe delay: edges in flight when a code is loaded

With the latch register, a code loaded under rx_reset reaches the select tree a few hundred picoseconds after the code inputs move, while the strobe keeps running. An edge that is in the select tree or the fine stage at that moment comes out at neither the old nor the new delay, or is lost, or splits into two.

## What was seen

The first version of the load testbench (`benches/strobe_delay_step.sp`) released rx_reset one strobe period after each load and counted pulses from the release on. At typical it counted no runt, lost or extra pulse, but its first edges after the release came up to 19.5 ps early. At slow it counted 2 runts, 1 lost and 5 extra pulses, with first edges off by -111 to +121 ps, where the edges two periods later sat on the settled train. Both runs were `signoff sim` of that deck on the schematic.

## Cause

A probe run at slow (the same deck cut to 42 ns, with the inner nodes saved) was made twice, once with the release one period after each load and once three periods after it. Every output edge came out at the same instant in both runs, so the release itself moved nothing. In the load of code 7 from 8, the first-level select changed 290 ps after the code and the next selected edge left the select tree 0.56 ns later at a shorter delay, and the output edge after the release came 70 ps early. At slow that edge still needs about 0.4 ns from the select output to `out`, so one period under reset did not cover the path from the code inputs to the output.

## Fix

The load testbench now releases rx_reset three strobe periods after each load. The logic leaves at least 60 ns. Codes must be loaded only under rx_reset, because a code that moves while the strobe passes the select disturbs the edges in flight (Strobe delay line, Code register).
