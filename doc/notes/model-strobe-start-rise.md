# Model: extra clk_c rise in the two-line strobe deck

The first run of the strobe deck with the two matched lines failed at typical with "clk_c rose 6 times for 4 strobe edges". Every transient of the deck showed two rises of clk_c before the first strobe edge that fires the c line: one at 0.93 ns from the supply ramp, which clk_t shows as well, and one at 1.70 ns at code 0 (4.00 ns at code 255). The stimulus starts with DQS_t low and DQS_c high, so the c line's receiver output is high from the start, and the line passes that level on as a rising edge one line delay later. With the shared line of the first lane the c clock came from the falling edge of the same line, so it never saw this.

The rise count in `clock_delays` now allows one more rise on a line whose receiver input starts high. The delays are still taken from the last rise, and the last two rises must still be one strobe period apart. Run again on the typical strobe waves, the tables reach 987.7 ps (t) and 983.6 ps (c) at code 0 and 3261.3 ps and 3256.9 ps at code 255, and the direct run at code 255 agrees within 0.8 ps.
