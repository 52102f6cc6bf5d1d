# Model: extra clk_c rise in the two-line strobe deck

The first run of the strobe deck with the two matched lines failed at typical with "clk_c rose 6 times for 4 strobe edges". Every transient of the deck showed two rises of clk_c that no strobe edge had fired: one at 0.93 ns from the supply ramp, which clk_t shows as well, and one a line delay after the start (1.70 ns at code 0, 4.00 ns at code 255). The stimulus starts with DQS_t low and DQS_c high, so the c line's receiver output is high from the start, and the line passes that level on as a rising edge. With the shared line of the first lane the c clock came from the falling edge of the same line, so it never showed this.

`clock_delays` now leaves out the rises before each line's first DQS crossing, and still allows one rise more than the strobe edges, which covers the start level's rise where it lands after the first crossing (code 255). The delays are taken from the last rise, and the last two rises must still be one strobe period apart.

## Status

`clock_delays` is gone. The strobe measurement now follows each measured edge from its own DQS crossing instead of counting rises (Model: strobe deck cost), so neither the start level rise nor the power-up pulses of a mismatch sample (Model: extra clock rises in the mismatch samples) can be taken for a strobe edge.
