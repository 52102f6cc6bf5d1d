# Strobe delay bench: time step and search window of the settled sweep

The every-code testbench now loads each code under reset and reads it on the first rising edge three strobe periods later. Its code bits come from pulse sources instead of the XSPICE counter of the earlier bench, and its first 20-code runs at typical showed two faults of the testbench, not of the line.

## What was seen

A 20-code run at typical (`benches/strobe_delay.sp` cut to 20 codes, schematic) read a step of 2.7 ps from code 5 to 6 and 14.3 ps from 6 to 7, where every other fine step of the first three taps lay between 7.9 and 9.7 ps. The same run with `option trtol=1` read 9.6 and 8.7 ps, with every fine step between 7.8 and 9.7 ps.

In that second run two codes were reported missing and one pulse of -650 ps was counted as a runt. The edge of code 6 crossed 1 ps after the start of its window, and `meas ... when ... td=` did not see it, so the next code's edge was read in its place.

## Cause

ngspice lowers trtol to 1 whenever the circuit holds XSPICE devices. Without the counter the deck ran at the default trtol of 7, and the truncation error of single edges reached about 6 ps.

A `meas` with `td` looks for a crossing between time points that both lie after `td`, so a crossing within one time step of `td` is missed.

## Fix

Both settled-code testbenches (`benches/strobe_delay.sp` and `benches/strobe_delay_fine.sp`) set `option trtol=1`. This costs about 1.4 times the CPU time of a run at the default (105 s against 74 s of transient for 100 ns at typical). Each search now starts a quarter period ahead of its window, and an edge found ahead of the window is followed by one more search a quarter period after it, so no search starts within a time step of an edge.
